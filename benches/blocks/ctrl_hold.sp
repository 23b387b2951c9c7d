rk_ctrl hold leakage: clock stopped after a read, each supply's current from a transient
* One read cycle at 2 ns (ME=1, WE=0), then CLK stays low and the inputs hold. The controller's VDD
* and VPP come from their own sources (VDDC, VPPC); inputs come through kit buffers on VBENCH and the
* SE stand-in and loads sit on the bench supply, so neither is counted. Currents are averaged over
* 1 us after 2 us, once the stacked nodes have settled.
.option method=gear reltol=1e-4
VDDC vddc 0 {vdd}
VPPC vppc 0 {vpp}
VBENCH vb 0 {vdd}
VCLK clk_s 0 PWL(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0)
XBCLK clk_i clk_s vb 0 sg13g2_buf_1
VME me_s 0 PWL(0 {vdd} 4n {vdd} 4.05n 0)
XBME me_i me_s vb 0 sg13g2_buf_1
VLO lo 0 0
XBWE we_i lo vb 0 sg13g2_buf_1
XBA0 a0_i lo vb 0 sg13g2_buf_1
XBA1 a1_i lo vb 0 sg13g2_buf_1
XBA2 a2_i lo vb 0 sg13g2_buf_1
XBA3 a3_i lo vb 0 sg13g2_buf_1
XBTS tse_i lo vb 0 sg13g2_buf_1
* replica stand-in: SE rises 1 ns after WLEN, falls after PRE rises (bench only)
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
CLal0 al0 0 10f
CLal1 al1 0 10f
CLal2 al2 0 10f
CLal3 al3 0 30f
CLtsel tsel 0 10f
.tran 100p 3u
.control
run
meas tran i_vdd avg i(VDDC) from=2u to=3u
meas tran i_vpp avg i(VPPC) from=2u to=3u
meas tran pre_end find v(pre) at=3u
meas tran iso_end find v(iso) at=3u
let ileak_vdd_na = -i_vdd*1e9
let ileak_vpp_na = -i_vpp*1e9
let ileak_total_na = ileak_vdd_na + ileak_vpp_na
print ileak_vdd_na ileak_vpp_na ileak_total_na
.endc
.end
