rk_ctrl cycle bench (SE 1.5 ns after WLEN): a write, a read and a no-op cycle at 100 MHz, edges printed after CLK
* First typed by a short script (not kept) and edited by hand since: this deck itself is the source.
* Supplies ramp from 0 in 0.3 ns (a defined power-up, no .ic); a first CLK edge at 0.5 ns with ME=0
* brings the controller to idle. CLK rises at 2 ns (write, A=5), 12 ns (read, A=10) and 22 ns (ME=0). Inputs come from PWL
* sources through kit buffers (sg13g2_buf_1) on the bench supply VBENCH; they change 2 ns after
* each CLK edge. Loads: PRE 30 fF, ISO 40 fF, SAE 30 fF, WLEN 10 fF, WEN 260 fF (16 write drivers), OLE 30 fF,
* AL0..AL2 and TSEL 10 fF, AL3 30 fF. SE stands for the replica: WLEN delayed by an ideal line
* (bench only) of tse minus the latch and buffer delay, sets a latch of kit NOR gates that PRE
* resets, and reaches SE through a kit buffer: SE rises about tse after WLEN and falls after PRE
* rises (as the replica's output does), in reads and writes alike.
.param tse=1.5n
.option method=gear reltol=1e-4
VDDC vddc 0 PWL(0 0 0.3n {vdd})
VPPC vppc 0 PWL(0 0 0.3n {vpp})
VBENCH vb 0 PWL(0 0 0.3n {vdd})
VCLK clk_s 0 PWL(0 0 0.5n 0 0.55n {vdd} 1.0n {vdd} 1.05n 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0 12n 0 12.05n {vdd} 17n {vdd} 17.05n 0 22n 0 22.05n {vdd} 27n {vdd} 27.05n 0)
XBCLK clk_i clk_s vb 0 sg13g2_buf_1
VME me_s 0 PWL(0 0 1.3n 0 1.35n {vdd} 4.0n {vdd} 4.05n {vdd} 14.0n {vdd} 14.05n 0)
XBME me_i me_s vb 0 sg13g2_buf_1
VWE we_s 0 PWL(0 {vdd} 4.0n {vdd} 4.05n 0 14.0n 0 14.05n 0)
XBWE we_i we_s vb 0 sg13g2_buf_1
VTSE tse_s 0 PWL(0 0 4.0n 0 4.05n 0 14.0n 0 14.05n 0)
XBTSE tse_i tse_s vb 0 sg13g2_buf_1
VA0 a0_s 0 PWL(0 {vdd} 4.0n {vdd} 4.05n 0 14.0n 0 14.05n {vdd})
XBA0 a0_i a0_s vb 0 sg13g2_buf_1
VA1 a1_s 0 PWL(0 0 4.0n 0 4.05n {vdd} 14.0n {vdd} 14.05n {vdd})
XBA1 a1_i a1_s vb 0 sg13g2_buf_1
VA2 a2_s 0 PWL(0 {vdd} 4.0n {vdd} 4.05n 0 14.0n 0 14.05n {vdd})
XBA2 a2_i a2_s vb 0 sg13g2_buf_1
VA3 a3_s 0 PWL(0 0 4.0n 0 4.05n {vdd} 14.0n {vdd} 14.05n {vdd})
XBA3 a3_i a3_s vb 0 sg13g2_buf_1
* replica stand-in (bench only)
ESEW sew 0 wlen 0 1
TSED sew 0 sed 0 Z0=50 TD={tse-0.3n}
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
.tran 5p 32n
.control
run
let vh = v(vddc)[length(v(vddc))-1]/2
let vph = v(vppc)[length(v(vppc))-1]/2
let v10 = v(vddc)[length(v(vddc))-1]*0.1
let vp10 = v(vppc)[length(v(vppc))-1]*0.1
let v90 = v(vddc)[length(v(vddc))-1]*0.9
meas tran tcw when v(clk_i)=$&vh rise=1 from=1.9n
meas tran tcr when v(clk_i)=$&vh rise=1 from=11.9n
let a_t_pre_fall_w = 0
meas tran a_t_pre_fall_w when v(pre)=$&vph fall=1 from=1.9n
if a_t_pre_fall_w > tcw and a_t_pre_fall_w < 11.9n
  let t_pre_fall_w = a_t_pre_fall_w - tcw
else
  let t_pre_fall_w = -1
end
let a_t_wlen_rise_w = 0
meas tran a_t_wlen_rise_w when v(wlen)=$&vh rise=1 from=1.9n
if a_t_wlen_rise_w > tcw and a_t_wlen_rise_w < 11.9n
  let t_wlen_rise_w = a_t_wlen_rise_w - tcw
else
  let t_wlen_rise_w = -1
end
let a_t_se_rise_w = 0
meas tran a_t_se_rise_w when v(se_i)=$&vh rise=1 from=1.9n
if a_t_se_rise_w > tcw and a_t_se_rise_w < 11.9n
  let t_se_rise_w = a_t_se_rise_w - tcw
else
  let t_se_rise_w = -1
end
let a_t_wlen_fall_w = 0
meas tran a_t_wlen_fall_w when v(wlen)=$&vh fall=1 from=1.9n
if a_t_wlen_fall_w > tcw and a_t_wlen_fall_w < 11.9n
  let t_wlen_fall_w = a_t_wlen_fall_w - tcw
else
  let t_wlen_fall_w = -1
end
let a_t_iso_fall_w = 0
meas tran a_t_iso_fall_w when v(iso)=$&vph fall=1 from=1.9n
if a_t_iso_fall_w > tcw and a_t_iso_fall_w < 11.9n
  let t_iso_fall_w = a_t_iso_fall_w - tcw
else
  let t_iso_fall_w = -1
end
let a_t_pre_rise_w = 0
meas tran a_t_pre_rise_w when v(pre)=$&vph rise=1 from=1.9n
if a_t_pre_rise_w > tcw and a_t_pre_rise_w < 11.9n
  let t_pre_rise_w = a_t_pre_rise_w - tcw
else
  let t_pre_rise_w = -1
end
let a_t_iso_rise_w = 0
meas tran a_t_iso_rise_w when v(iso)=$&vph rise=1 from=1.9n
if a_t_iso_rise_w > tcw and a_t_iso_rise_w < 11.9n
  let t_iso_rise_w = a_t_iso_rise_w - tcw
else
  let t_iso_rise_w = -1
end
let a_t_pre10_w = 0
meas tran a_t_pre10_w when v(pre)=$&vp10 fall=1 from=1.9n
if a_t_pre10_w > tcw and a_t_pre10_w < 11.9n
  let t_pre10_w = a_t_pre10_w - tcw
else
  let t_pre10_w = -1
end
let a_t_wlen10_w = 0
meas tran a_t_wlen10_w when v(wlen)=$&v10 rise=1 from=1.9n
if a_t_wlen10_w > tcw and a_t_wlen10_w < 11.9n
  let t_wlen10_w = a_t_wlen10_w - tcw
else
  let t_wlen10_w = -1
end
let a_t_pre_fall_r = 0
meas tran a_t_pre_fall_r when v(pre)=$&vph fall=1 from=11.9n
if a_t_pre_fall_r > tcr and a_t_pre_fall_r < 21.9n
  let t_pre_fall_r = a_t_pre_fall_r - tcr
else
  let t_pre_fall_r = -1
end
let a_t_wlen_rise_r = 0
meas tran a_t_wlen_rise_r when v(wlen)=$&vh rise=1 from=11.9n
if a_t_wlen_rise_r > tcr and a_t_wlen_rise_r < 21.9n
  let t_wlen_rise_r = a_t_wlen_rise_r - tcr
else
  let t_wlen_rise_r = -1
end
let a_t_se_rise_r = 0
meas tran a_t_se_rise_r when v(se_i)=$&vh rise=1 from=11.9n
if a_t_se_rise_r > tcr and a_t_se_rise_r < 21.9n
  let t_se_rise_r = a_t_se_rise_r - tcr
else
  let t_se_rise_r = -1
end
let a_t_wlen_fall_r = 0
meas tran a_t_wlen_fall_r when v(wlen)=$&vh fall=1 from=11.9n
if a_t_wlen_fall_r > tcr and a_t_wlen_fall_r < 21.9n
  let t_wlen_fall_r = a_t_wlen_fall_r - tcr
else
  let t_wlen_fall_r = -1
end
let a_t_iso_fall_r = 0
meas tran a_t_iso_fall_r when v(iso)=$&vph fall=1 from=11.9n
if a_t_iso_fall_r > tcr and a_t_iso_fall_r < 21.9n
  let t_iso_fall_r = a_t_iso_fall_r - tcr
else
  let t_iso_fall_r = -1
end
let a_t_pre_rise_r = 0
meas tran a_t_pre_rise_r when v(pre)=$&vph rise=1 from=11.9n
if a_t_pre_rise_r > tcr and a_t_pre_rise_r < 21.9n
  let t_pre_rise_r = a_t_pre_rise_r - tcr
else
  let t_pre_rise_r = -1
end
let a_t_iso_rise_r = 0
meas tran a_t_iso_rise_r when v(iso)=$&vph rise=1 from=11.9n
if a_t_iso_rise_r > tcr and a_t_iso_rise_r < 21.9n
  let t_iso_rise_r = a_t_iso_rise_r - tcr
else
  let t_iso_rise_r = -1
end
let a_t_pre10_r = 0
meas tran a_t_pre10_r when v(pre)=$&vp10 fall=1 from=11.9n
if a_t_pre10_r > tcr and a_t_pre10_r < 21.9n
  let t_pre10_r = a_t_pre10_r - tcr
else
  let t_pre10_r = -1
end
let a_t_wlen10_r = 0
meas tran a_t_wlen10_r when v(wlen)=$&v10 rise=1 from=11.9n
if a_t_wlen10_r > tcr and a_t_wlen10_r < 21.9n
  let t_wlen10_r = a_t_wlen10_r - tcr
else
  let t_wlen10_r = -1
end
let a_t_wen_rise_w = 0
meas tran a_t_wen_rise_w when v(wen)=$&vh rise=1 from=1.9n
if a_t_wen_rise_w > tcw and a_t_wen_rise_w < 11.9n
  let t_wen_rise_w = a_t_wen_rise_w - tcw
else
  let t_wen_rise_w = -1
end
let a_t_wen_fall_w = 0
meas tran a_t_wen_fall_w when v(wen)=$&vh fall=1 from=1.9n
if a_t_wen_fall_w > tcw and a_t_wen_fall_w < 11.9n
  let t_wen_fall_w = a_t_wen_fall_w - tcw
else
  let t_wen_fall_w = -1
end
let a_t_wen10_w = 0
meas tran a_t_wen10_w when v(wen)=$&v10 rise=1 from=1.9n
if a_t_wen10_w > tcw and a_t_wen10_w < 11.9n
  let t_wen10_w = a_t_wen10_w - tcw
else
  let t_wen10_w = -1
end
let a_t_iso10_w = 0
meas tran a_t_iso10_w when v(iso)=$&vp10 fall=1 from=1.9n
if a_t_iso10_w > tcw and a_t_iso10_w < 11.9n
  let t_iso10_w = a_t_iso10_w - tcw
else
  let t_iso10_w = -1
end
let a_t_wlen10f_w = 0
meas tran a_t_wlen10f_w when v(wlen)=$&v10 fall=1 from=1.9n
if a_t_wlen10f_w > tcw and a_t_wlen10f_w < 11.9n
  let t_wlen10f_w = a_t_wlen10f_w - tcw
else
  let t_wlen10f_w = -1
end
let a_t_wen90f_w = 0
meas tran a_t_wen90f_w when v(wen)=$&v90 fall=1 from=1.9n
if a_t_wen90f_w > tcw and a_t_wen90f_w < 11.9n
  let t_wen90f_w = a_t_wen90f_w - tcw
else
  let t_wen90f_w = -1
end
let a_t_sae_rise_r = 0
meas tran a_t_sae_rise_r when v(sae)=$&vph rise=1 from=11.9n
if a_t_sae_rise_r > tcr and a_t_sae_rise_r < 21.9n
  let t_sae_rise_r = a_t_sae_rise_r - tcr
else
  let t_sae_rise_r = -1
end
let a_t_sae_fall_r = 0
meas tran a_t_sae_fall_r when v(sae)=$&vph fall=1 from=11.9n
if a_t_sae_fall_r > tcr and a_t_sae_fall_r < 21.9n
  let t_sae_fall_r = a_t_sae_fall_r - tcr
else
  let t_sae_fall_r = -1
end
let a_t_ole_rise_r = 0
meas tran a_t_ole_rise_r when v(ole)=$&vh rise=1 from=11.9n
if a_t_ole_rise_r > tcr and a_t_ole_rise_r < 21.9n
  let t_ole_rise_r = a_t_ole_rise_r - tcr
else
  let t_ole_rise_r = -1
end
let a_t_ole_fall_r = 0
meas tran a_t_ole_fall_r when v(ole)=$&vh fall=1 from=11.9n
if a_t_ole_fall_r > tcr and a_t_ole_fall_r < 21.9n
  let t_ole_fall_r = a_t_ole_fall_r - tcr
else
  let t_ole_fall_r = -1
end
let a_t_al3_r = 0
meas tran a_t_al3_r when v(al3)=$&vh rise=1 from=11.9n
if a_t_al3_r > tcr and a_t_al3_r < 21.9n
  let t_al3_r = a_t_al3_r - tcr
else
  let t_al3_r = -1
end
let a_t_iso10_r = 0
meas tran a_t_iso10_r when v(iso)=$&vp10 fall=1 from=11.9n
if a_t_iso10_r > tcr and a_t_iso10_r < 21.9n
  let t_iso10_r = a_t_iso10_r - tcr
else
  let t_iso10_r = -1
end
let a_t_sae10_r = 0
meas tran a_t_sae10_r when v(sae)=$&vp10 rise=1 from=11.9n
if a_t_sae10_r > tcr and a_t_sae10_r < 21.9n
  let t_sae10_r = a_t_sae10_r - tcr
else
  let t_sae10_r = -1
end
let wl_pulse_write = t_wlen_fall_w - t_wlen_rise_w
let wl_pulse_read = t_wlen_fall_r - t_wlen_rise_r
let se_after_wlen_w = t_se_rise_w - t_wlen_rise_w
let se_after_wlen_r = t_se_rise_r - t_wlen_rise_r
let margin_pre_wlen_w = t_wlen10_w - t_pre10_w
let margin_pre_wlen_r = t_wlen10_r - t_pre10_r
let margin_iso_wen = t_wen10_w - t_iso10_w
let margin_wlen_wen_end = t_wen90f_w - t_wlen10f_w
let margin_iso_sae = t_sae10_r - t_iso10_r
let margin_ole_sae = t_sae_fall_r - t_ole_fall_r
let sae_to_ole = t_ole_rise_r - t_sae_rise_r
let ole_width = t_ole_fall_r - t_ole_rise_r
meas tran noop_pre_min min v(pre) from=22n to=32n
meas tran noop_iso_min min v(iso) from=22n to=32n
meas tran noop_wlen_max max v(wlen) from=22n to=32n
meas tran noop_sae_max max v(sae) from=22n to=32n
meas tran noop_wen_max max v(wen) from=22n to=32n
meas tran noop_ole_max max v(ole) from=22n to=32n
meas tran sae_max_w max v(sae) from=2n to=12n
meas tran ole_max_w max v(ole) from=2n to=12n
meas tran wen_max_r max v(wen) from=12n to=22n
print t_pre_fall_w t_wlen_rise_w t_se_rise_w t_wlen_fall_w t_iso_fall_w t_pre_rise_w t_iso_rise_w t_pre10_w t_wlen10_w t_pre_fall_r t_wlen_rise_r t_se_rise_r t_wlen_fall_r t_iso_fall_r t_pre_rise_r t_iso_rise_r t_pre10_r t_wlen10_r t_wen_rise_w t_wen_fall_w t_wen10_w t_iso10_w t_wlen10f_w t_wen90f_w t_sae_rise_r t_sae_fall_r t_ole_rise_r t_ole_fall_r t_al3_r t_iso10_r t_sae10_r
print wl_pulse_write wl_pulse_read se_after_wlen_w se_after_wlen_r margin_pre_wlen_w margin_pre_wlen_r margin_iso_wen margin_wlen_wen_end margin_iso_sae margin_ole_sae sae_to_ole ole_width
let se_to_sae = t_sae_rise_r - t_se_rise_r
let wen_lead_wlen = t_wlen_rise_w - t_wen_rise_w
let wen_fall_after_wlen = t_wen_fall_w - t_wlen_fall_w
let al3_lead_wlen = t_wlen_rise_r - t_al3_r
print se_to_sae wen_lead_wlen wen_fall_after_wlen al3_lead_wlen
.endc
.end
