rk_ctrl power-up bench: supplies ramped from 0, no .ic and no operating point at full supply, then two CLK edges with ME = 0
* The controller with the real rk_rowdec (WLEN, RWL) and rk_replica (SE), two rk_railsw on WAT and WAB
* (0.4 pF on each rail) and the cycle bench's loads. Every supply (VDD, VPP, VDH, VSL and the bench
* supply VB of the input buffers) ramps from 0 V at 0 to its value at 1 ns, so every node starts at
* 0 V: .tran runs with uic (no DC solution at full supply; latches take whatever state the ramp
* leaves). ME = 0, WE = 0, A = 0, TSE = 0, D = 0 throughout. CLK rises at 5 ns and 15 ns (high 5 ns,
* 10 ns apart) through a kit buffer. Printed at 24.5 ns (CLK low, 4.5 ns after the second edge's fall):
* PRE and ISO at VPP, WLEN, SAE, WEN, OLE, WAT, WAB low, LCKN high (the latches open), each with a pass flag (1 = idle), and
* the highest WLEN, RWL and WL0 seen from 1.2 ns on (nothing may fire after the ramp or on an ME = 0 edge).
.option method=gear reltol=1e-3 klu
VDDC vddc 0 PWL(0 0 1n {vdd})
VPPC vppc 0 PWL(0 0 1n {vpp})
VDHC vdhc 0 PWL(0 0 1n {vdd+dvdh})
VSLC vslc 0 PWL(0 0 1n {vsl})
VB vb 0 PWL(0 0 1n {vdd})
VCLK clk_s 0 PWL(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0)
XBCLK clk_i clk_s vb 0 sg13g2_buf_1
VME me_s 0 0
XBME me_i me_s vb 0 sg13g2_buf_1
VWE we_s 0 0
XBWE we_i we_s vb 0 sg13g2_buf_1
VTSE tse_s 0 0
XBTSE tse_i tse_s vb 0 sg13g2_buf_1
VA a_s 0 0
XBA0 a0_i a_s vb 0 sg13g2_buf_1
XBA1 a1_i a_s vb 0 sg13g2_buf_1
XBA2 a2_i a_s vb 0 sg13g2_buf_1
XBA3 a3_i a_s vb 0 sg13g2_buf_1
XBD d_i a_s vb 0 sg13g2_buf_1
XC clk_i me_i we_i a0_i a1_i a2_i a3_i tse_i se al0 al1 al2 al3 tsel wlen pre iso sae wen ole wat wab lckn he rwl wdt wdb vddc vppc 0 rk_ctrl
* HE drives rk_wdhdr's input (two small gates and a 2 um stack) and a short wire
Che he 0 8f
XDEC al0 al1 al2 al3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vddc vppc 0 rk_rowdec
XREP rwl tsel pre se vddc vdhc vslc vppc 0 rk_replica
XDL d_i lckn dl vddc 0 rk_dlat
XRSWT wat vdht vslt vddc vdhc vslc vppc 0 rk_railsw
XRSWB wab vdhb vslb vddc vdhc vslc vppc 0 rk_railsw
* each half's write replica on its switched rails (its flip, WDT or WDB, ends WA), and their wires
XWRT wat rwl pre wdt vdht vslt vddc 0 rk_wrep
XWRB wab rwl pre wdb vdhb vslb vddc 0 rk_wrep
CLwdt wdt 0 10f
CLwdb wdb 0 10f
CVDHT vdht 0 0.4p
CVSLT vslt 0 0.4p
CVDHB vdhb 0 0.4p
CVSLB vslb 0 0.4p
CLdl dl 0 10f
CLpre pre 0 30f
CLiso iso 0 40f
CLsae sae 0 55f
CLwen wen 0 260f
CLole ole 0 100f
CLal3 al3 0 60f
CLwat wat 0 10f
CLwab wab 0 10f
CLlck lckn 0 20f
CLse se 0 10f
CLrwl rwl 0 10f
CW0 wl0 0 30f
CW1 wl1 0 30f
CW2 wl2 0 30f
CW3 wl3 0 30f
CW4 wl4 0 30f
CW5 wl5 0 30f
CW6 wl6 0 30f
CW7 wl7 0 30f
CW8 wl8 0 30f
CW9 wl9 0 30f
CW10 wl10 0 30f
CW11 wl11 0 30f
CW12 wl12 0 30f
CW13 wl13 0 30f
CW14 wl14 0 30f
CW15 wl15 0 30f
.save v(clk_i) v(pre) v(iso) v(wlen) v(sae) v(wen) v(ole) v(wat) v(wab) v(lckn) v(rwl) v(se) v(vddc) v(vppc) v(wl0) v(xc.act) v(xc.en)
.tran 10p 25n 0 100p uic
.control
run
let vdf = v(vddc)[length(v(vddc))-1]
let vpf = v(vppc)[length(v(vppc))-1]
meas tran pre_end find v(pre) at=24.5n
meas tran iso_end find v(iso) at=24.5n
meas tran wlen_end find v(wlen) at=24.5n
meas tran sae_end find v(sae) at=24.5n
meas tran wen_end find v(wen) at=24.5n
meas tran ole_end find v(ole) at=24.5n
meas tran wat_end find v(wat) at=24.5n
meas tran wab_end find v(wab) at=24.5n
meas tran lckn_end find v(lckn) at=24.5n
meas tran act_end find v(xc.act) at=24.5n
meas tran wlen_max_after_ramp max v(wlen) from=1.2n to=25n
meas tran rwl_max_after_ramp max v(rwl) from=1.2n to=25n
meas tran wl0_max_after_ramp max v(wl0) from=1.2n to=25n
let vph = 0.95*vpf
let vl = 0.05*vdf
let pre_idle = pre_end gt vph
let iso_idle = iso_end gt vph
let wlen_idle = wlen_end lt vl
let sae_idle = sae_end lt 0.05*vpf
let wen_idle = wen_end lt vl
let ole_idle = ole_end lt vl
let wat_idle = wat_end lt vl
let wab_idle = wab_end lt vl
let lckn_idle = lckn_end gt 0.95*vdf
let all_idle = pre_idle*iso_idle*wlen_idle*sae_idle*wen_idle*ole_idle*wat_idle*wab_idle*lckn_idle
print pre_idle
print iso_idle
print wlen_idle
print sae_idle
print wen_idle
print ole_idle
print wat_idle
print wab_idle
print lckn_idle
print all_idle
.endc
.end
