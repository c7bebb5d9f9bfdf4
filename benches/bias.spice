Komtra bias bench: levels, replica margins, window taps, reference currents, settling, noise and power
Vdd vdd 0 {vdd}

* Each pin source holds its run-mode level as its dc value, which the operating points and the
* noise analysis use. The transient starts from uic and follows the pwl instead, with en rising
* at 0.2 us at the start bias and the class-C step at 1.8 us.
Ven enin 0 dc {vdd} pwl(0 0 0.2u 0 0.2001u {vdd})
* The logic holds en hard in run mode, so its resistor is left out of the noise.
Ren enin en 1k noisy=0
Vsel selin 0 dc 0 pwl(0 {vdd} 1.8u {vdd} 1.8001u 0)
Rsel selin sel_start 1k
Vwide widein 0 0
Rwide widein wide 1k

Xdut en sel_start wide vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp vwin_lo vwin_hi
+ vdd 0 bias

* tank supply load, about 4 mA at 0.6 V
Vtank vtank tank_load 0
XRtank tank_load 0 0 sky130_fd_pr__res_high_po_5p73 l=1.4

* receiving diodes of the pump and the buffer
Vicp icp_ref dcp 0
XMdcp dcp dcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vicml icml_ref dcml 0
XMdcml dcml dcml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* hold switch into C1
XRsw vmid vhold 0 sky130_fd_pr__res_high_po_1p41 l={(1000-278)/230.3}
XC1 vhold 0 sky130_fd_pr__cap_mim_m3_1 w=150 l=150

* gate-bias resistors of the oscillator core
XRgs vb_start gs 0 sky130_fd_pr__res_high_po_0p35 l=50
XCgs gs 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRgr vb_run gr 0 sky130_fd_pr__res_high_po_0p35 l=50
XCgr gr 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRgv vvar gv 0 sky130_fd_pr__res_high_po_0p35 l=50
XCgv gv 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* comparator gates
XMga 0 vref_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgl 0 vwin_lo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgh 0 vwin_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* filter-type resistor for Icp*R, read with 1 V across it
Vrf rf 0 1
XRf rf 0 0 sky130_fd_pr__res_high_po w=1 l=15.1

* input of the noise analysis only
Vin in 0 dc 0 ac 1
Rin in 0 1 noisy=0

.ic v(vhold)=0

* Operating points go to bias_dc.txt as name and value, without an equals sign, so that
* only the post script prints figures. KLU breaks .noise, so the default solver stays.
.control
set wr_singlescale
set wr_vecnames

* run mode, inner window
op
let x_vdd = v(vdd)
set supply = "$&x_vdd"
let x_vb_start = v(vb_start)
let x_vb_run = v(vb_run)
let x_vvar = v(vvar)
let x_vtank = v(vtank)
let x_vmid = v(vmid)
let x_vref_amp = v(vref_amp)
let x_vwin_lo = v(vwin_lo)
let x_vwin_hi = v(vwin_hi)
let x_icp = i(vicp)
let x_icml = i(vicml)
let x_supply = -i(vdd)
let x_tank = i(vtank)
let x_rf = -1/i(vrf)
let x_vth = @m.xdut.xmrep.msky130_fd_pr__nfet_01v8[vth]
echo "vb_start_v $&x_vb_start" > bias_dc.txt
echo "vb_run_v $&x_vb_run" >> bias_dc.txt
echo "vvar_v $&x_vvar" >> bias_dc.txt
echo "vtank_v $&x_vtank" >> bias_dc.txt
echo "vmid_v $&x_vmid" >> bias_dc.txt
echo "vref_amp_v $&x_vref_amp" >> bias_dc.txt
echo "vwin_lo_v $&x_vwin_lo" >> bias_dc.txt
echo "vwin_hi_v $&x_vwin_hi" >> bias_dc.txt
echo "icp_a $&x_icp" >> bias_dc.txt
echo "icml_a $&x_icml" >> bias_dc.txt
echo "supply_a $&x_supply" >> bias_dc.txt
echo "tank_load_a $&x_tank" >> bias_dc.txt
echo "filter_r_ohm $&x_rf" >> bias_dc.txt
echo "replica_vth $&x_vth" >> bias_dc.txt

* full window
alter vwide dc = $supply
op
let x_lofull = v(vwin_lo)
let x_hifull = v(vwin_hi)
echo "vwin_lo_full $&x_lofull" >> bias_dc.txt
echo "vwin_hi_full $&x_hifull" >> bias_dc.txt

* start bias
alter vwide dc = 0
alter vsel dc = $supply
op
let x_tstart = v(vtank)
echo "vtank_start $&x_tstart" >> bias_dc.txt

* disabled
alter vsel dc = 0
alter ven dc = 0
op
let x_off = -i(vdd)
let x_offmid = v(vmid)
let x_offstart = v(vb_start)
let x_offrun = v(vb_run)
let x_offtank = v(vtank)
echo "off_supply_a $&x_off" >> bias_dc.txt
echo "off_vmid_v $&x_offmid" >> bias_dc.txt
echo "off_vb_start_v $&x_offstart" >> bias_dc.txt
echo "off_vb_run_v $&x_offrun" >> bias_dc.txt
echo "off_vtank_v $&x_offtank" >> bias_dc.txt
alter ven dc = $supply

* enable at the start bias into the hold switch and C1, then the class-C step
tran 2n 2.4u uic
wrdata settle.txt v(vhold) v(en) v(sel_start) i(vicp) i(vicml) v(vb_start) v(vb_run) v(vvar)
+ v(vtank) v(vref_amp) v(vwin_lo) v(vwin_hi) v(xdut.pg) v(xdut.pg_replica) v(xdut.vt_run) v(xdut.vt_ref)

* output noise of vb_run and vtank in run mode
noise v(vb_run) Vin dec 10 1e4 1e8 1
setplot previous
wrdata noise_vb_run.txt all
destroy all
noise v(vtank) Vin dec 10 1e4 1e8 1
setplot previous
wrdata noise_vtank.txt all
.endc
.end
