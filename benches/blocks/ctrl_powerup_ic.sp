rk_ctrl forced wrong start (access latch set, SE latch set, ME register 1), then two CLK cycles with ME=0
* A deliberate bad start: .ic sets the access latch ACT, the SE latch and the ME and WE registers to 1
* (values for 0.75 V; the solver adapts them at other supplies), so the controller starts inside an
* access. CLK rises at 5 and 15 ns with ME=0. idle_after_2 = 1 when, after the second edge, PRE and
* ISO are at VPP, SAE, WLEN, WEN and OLE at 0, and the second cycle moved neither WLEN nor PRE.
.option method=gear reltol=1e-4
VDDC vddc 0 {vdd}
VPPC vppc 0 {vpp}
VBENCH vb 0 {vdd}
VCLK clk_s 0 PWL(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0)
XBCLK clk_i clk_s vb 0 sg13g2_buf_1
VLO lo 0 0
XBME me_i lo vb 0 sg13g2_buf_1
XBWE we_i lo vb 0 sg13g2_buf_1
XBA0 a0_i lo vb 0 sg13g2_buf_1
XBA1 a1_i lo vb 0 sg13g2_buf_1
XBA2 a2_i lo vb 0 sg13g2_buf_1
XBA3 a3_i lo vb 0 sg13g2_buf_1
XBTS tse_i lo vb 0 sg13g2_buf_1
* replica stand-in: SE rises about 1 ns after WLEN, falls after PRE rises (bench only)
ESEW sew 0 wlen 0 1
TSED sew 0 sed 0 Z0=50 TD=0.7n
RSED sed 0 50
ESED sedx 0 sed 0 2
EPRS prs 0 pre 0 1
XNS1 seq prs seqb vb 0 sg13g2_nor2_1
XNS2 seqb sedx seq vb 0 sg13g2_nor2_1
XBSE se_i seq vb 0 sg13g2_buf_1
XC clk_i me_i we_i a0_i a1_i a2_i a3_i tse_i se_i al0 al1 al2 al3 tsel wlen pre iso sae wen ole vddc vppc 0 rk_ctrl
CLpre pre 0 30f
CLiso iso 0 40f
CLsae sae 0 30f
CLwlen wlen 0 10f
CLwen wen 0 260f
CLole ole 0 30f
CLal3 al3 0 30f
.ic v(xc.actl)=0.75 v(xc.actlb)=0 v(xc.sel)=0.75 v(xc.sel_x)=0 v(xc.done)=0 v(xc.done_x)=0.75
.ic v(xc.xdme.a)=0.75 v(xc.xdme.b)=0 v(xc.xdme.c)=0 v(xc.meq)=0.75
.ic v(xc.xdwe.a)=0.75 v(xc.xdwe.b)=0 v(xc.xdwe.c)=0 v(xc.weq)=0.75
.tran 20p 24n
.control
run
let vd = v(vddc)[length(v(vddc))-1]
let vp = v(vppc)[length(v(vppc))-1]
meas tran pre_end find v(pre) at=24n
meas tran iso_end find v(iso) at=24n
meas tran sae_end find v(sae) at=24n
meas tran wlen_end find v(wlen) at=24n
meas tran wen_end find v(wen) at=24n
meas tran ole_end find v(ole) at=24n
meas tran wlen_max2 max v(wlen) from=15n to=24n
meas tran pre_min2 min v(pre) from=15.5n to=24n
let idle_after_2 = 0
if pre_end > 0.9*vp and iso_end > 0.9*vp and sae_end < 0.1*vp and wlen_end < 0.1*vd and wen_end < 0.1*vd and ole_end < 0.1*vd
  if wlen_max2 < 0.1*vd and pre_min2 > 0.9*vp
    let idle_after_2 = 1
  end
end
print idle_after_2 pre_end iso_end sae_end wlen_end wen_end ole_end wlen_max2 pre_min2
.endc
.end
