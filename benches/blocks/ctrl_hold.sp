rk_ctrl hold bench: idle VDD and VPP currents of the controller and its 7 input latches, from a transient
* Supplies ramp from 0 in 0.3 ns; a ME=0 CLK edge at 0.5 ns sets the controller idle; then a read
* (ME=1, A=10) at 2 ns so the idle state is the one an access leaves; CLK then stays low.
* Currents are averaged over 20-40 ns with ME = 1 (the macro's standby: ME high, CLK stopped low) and
* over 50-70 ns after ME has fallen at 40 ns (ME = 0, as the first version of this bench measured), the
* controller's own supplies only (VDDC, VPPC); bench buffers sit on VB. WAT and WAB each drive a real
* rk_railsw (its supplies VDDR, VDHR, VSLR, VPPR apart, not counted) with 0.4 pF on each rail. SE comes from a kit buffer on VB: a pulse
* standing for the replica (rises 3 ns after CLK, falls after PRE is back). RWL (the write timer's
* input) is tied to VSS: no decoder here, and the read leaves the timer idle.
.option method=gear reltol=1e-3 klu
VDDC vddc 0 PWL(0 0 0.3n {vdd})
VPPC vppc 0 PWL(0 0 0.3n {vpp})
VB vb 0 PWL(0 0 0.3n {vdd})
VDDR vddr 0 PWL(0 0 0.3n {vdd})
VDHR vdhr 0 PWL(0 0 0.3n {vdd+dvdh})
VSLR vslr 0 PWL(0 0 0.3n {vsl})
VPPR vppr 0 PWL(0 0 0.3n {vpp})
VCLK clk_s 0 PWL(0 0 0.5n 0 0.55n {vdd} 1.0n {vdd} 1.05n 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0)
XBCLK clk_i clk_s vb 0 sg13g2_buf_1
VME me_s 0 PWL(0 0 0.7n 0 0.75n {vdd} 40n {vdd} 40.05n 0)
XBME me_i me_s vb 0 sg13g2_buf_1
VWE we_s 0 PWL(0 0)
XBWE we_i we_s vb 0 sg13g2_buf_1
VTSE tse_s 0 PWL(0 0)
XBTSE tse_i tse_s vb 0 sg13g2_buf_1
VA0 a0_s 0 PWL(0 0)
XBA0 a0_i a0_s vb 0 sg13g2_buf_1
VA1 a1_s 0 PWL(0 {vdd})
XBA1 a1_i a1_s vb 0 sg13g2_buf_1
VA2 a2_s 0 PWL(0 0)
XBA2 a2_i a2_s vb 0 sg13g2_buf_1
VA3 a3_s 0 PWL(0 {vdd})
XBA3 a3_i a3_s vb 0 sg13g2_buf_1
VSE se_s 0 PWL(0 0 5n 0 5.05n {vdd} 12n {vdd} 12.05n 0)
XBSE se_i se_s vb 0 sg13g2_buf_1
XC clk_i me_i we_i a0_i a1_i a2_i a3_i tse_i se_i al0 al1 al2 al3 tsel wlen pre iso sae wen ole wat wab lckn he 0 wdt wdb vddc vppc 0 rk_ctrl
* HE drives rk_wdhdr's input (two small gates and a 2 um stack) and a short wire
Che he 0 8f
CLpre pre 0 30f
CLiso iso 0 40f
CLsae sae 0 55f
CLwen wen 0 260f
CLole ole 0 100f
CLal3 al3 0 90f
CLwlen wlen 0 18f
CLwat wat 0 10f
CLwab wab 0 10f
XRSWT wat vdht vslt vddr vdhr vslr vppr 0 rk_railsw
XRSWB wab vdhb vslb vddr vdhr vslr vppr 0 rk_railsw
* each half's write replica on its switched rails (its flip, WDT or WDB, ends WA), and their wires
XWRT wat 0 pre wdt vdht vslt vddr 0 rk_wrep
XWRB wab 0 pre wdb vdhb vslb vddr 0 rk_wrep
CLwdt wdt 0 10f
CLwdb wdb 0 10f
CVDHT vdht 0 0.4p
CVSLT vslt 0 0.4p
CVDHB vdhb 0 0.4p
CVSLB vslb 0 0.4p
CLlck lckn 0 35f
.save v(pre) v(wlen) v(ole) v(sae) i(VDDC) i(VPPC)
.tran 10p 70n 0 100p
.control
run
meas tran i_vdd_hold_a avg i(VDDC) from=20n to=40n
meas tran i_vpp_hold_a avg i(VPPC) from=20n to=40n
let i_vdd_hold_nA = -i_vdd_hold_a*1e9
let i_vpp_hold_nA = -i_vpp_hold_a*1e9
print i_vdd_hold_nA i_vpp_hold_nA
meas tran i_vdd_me0_a avg i(VDDC) from=50n to=70n
meas tran i_vpp_me0_a avg i(VPPC) from=50n to=70n
let i_vdd_me0_nA = -i_vdd_me0_a*1e9
let i_vpp_me0_nA = -i_vpp_me0_a*1e9
print i_vdd_me0_nA i_vpp_me0_nA
meas tran ole_max max v(ole) from=2n to=12n
meas tran pre_idle find v(pre) at=20n
.endc
.end
