Komtra clocks bench: reference buffer, missing-edge detector and the two slow dividers
.param period={1/150e6}

* edges 0 to 100 %, so 0.5 ns and 100 ps from 10 to 90 %
.param ref_edge=0.625n
.param fb_edge=0.125n

* reference schedule
.param gap=1.5u
.param return_low={149.5*period+gap}
.param stop_high={return_low+120*period}
.param return_high={stop_high+gap+period/2}

* supplies, one for each block
vbuf vdd_buf 0 {vdd}
vrd vdd_rd 0 {vdd}
vfd vdd_fd 0 {vdd}

* The reference runs 150 cycles, stops low, returns for 120, stops high and returns. Each
* source below drives one part of it, and the stack adds them. The first edge is a pulse of its own
* because it starts at 0 s rather than half an edge early.
vref_first ref_src ref_a pulse(0 {vdd} 0 {ref_edge} {ref_edge} {period/2-1.5*ref_edge} {period} 1)
vref_run1 ref_a ref_b pulse(0 {vdd} {period-ref_edge/2} {ref_edge} {ref_edge} {period/2-ref_edge} {period} 149)
vref_run2 ref_b ref_c pulse(0 {vdd} {return_low-ref_edge/2} {ref_edge} {ref_edge} {period/2-ref_edge} {period} 120)
vref_high ref_c ref_d pulse(0 {vdd} {stop_high-ref_edge/2} {ref_edge} {ref_edge} {return_high-stop_high-ref_edge} 1 1)
vref_run3 ref_d 0 pulse(0 {vdd} {return_high+period/2-ref_edge/2} {ref_edge} {ref_edge} {period/2-ref_edge} {period} 60)

* reference pin behind 50 ohm
rref ref_src ref_in 50
xbuf ref_in ref ref_ok vdd_buf 0 refbuf
* detector ref input, a flip-flop clock and its late-sample delay line
cpfd ref 0 12f
* pump switch-off and lock clear inputs
cok ref_ok 0 10f

xrd ref rq vdd_rd 0 refdiv2
* logic clock tree
ctree rq 0 50f

* last divider stage behind 50 ohm
vfb fb_src 0 pulse(0 {vdd} {period/4-fb_edge/2} {fb_edge} {fb_edge} {period/2-fb_edge} {period})
rfb fb_src fb 50
xfd fb fq vdd_fd 0 fbdiv4
* band counter clock input
ccount fq 0 30f

* 50 steps a reference cycle, to the end of the last run
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 1.3333e-10 5.2u 0 1.3333e-10
wrdata clocks.txt v(ref_in) v(ref) v(ref_ok) v(rq) v(fb) v(fq) i(vbuf) i(vrd) i(vfd)
.endc
.end
