* Komtra PLL, level above the leaf blocks (included by decks, not a cell)

.subckt komtra_pll ref_in lo en sel_start wide hold cp_en b0 b1 b2 b3
+ ref ref_ok fb late amp_ok vc_lo vc_hi clk_logic clk_count vctrl tank_p tank_n vdd vss

* bias and references
xbias en sel_start wide vb_start vb_run vvar vtank icp_ref icml_ref vmid vref_amp vwin_lo vwin_hi vdd vss bias

* oscillator, coil outside the drawn core
xcore tank_p tank_n vctrl vb_start vb_run vvar sel_start en b0 b1 b2 b3 vdd vss vco_core
xcoil tank_p tank_n vtank vss coil
xpeak tank_p tank_n vref_amp en amp_ok vdd vss peakdet
xbuf tank_p tank_n icml_ref en lo vdd vss cml2cmos

* feedback divider, 4.8 GHz to 150 MHz
xdiv1 lo d2 vdd vss tspc_div2_fast
xdiv2 d2 d4 vdd vss tspc_div2_fast
xdiv3 d4 d8 vdd vss tspc_div2
xdiv4 d8 d16 vdd vss tspc_div2
xdiv5 d16 fb vdd vss tspc_div2
cwfb fb vss 10f

* reference side
xref ref_in ref ref_ok vdd vss refbuf
xrdiv ref clk_logic vdd vss refdiv2
xfdiv fb clk_count vdd vss fbdiv4

* detector, pump, filter, window monitor
xpfd ref fb up upb dn dnb late vdd vss pfd
xcp up upb dn dnb cp_en ref_ok hold icp_ref vmid vctrl vdd vss cp
xlpf vctrl vss lpf
xmon vctrl vwin_lo vwin_hi en vc_lo vc_hi vdd vss vmon
.ends komtra_pll
