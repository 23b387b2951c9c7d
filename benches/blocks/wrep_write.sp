write replica in the loop: the controller's own edges on one column, writes of 0 and 1 in both halves, reads back
* rk_ctrl drives one column as rk_slice1 builds it (one rk_slice with its data latch and output stage, the
* macro's rk_rowdec, rk_replica, both rk_railsw and both rk_wrep, the other fifteen slices as word-line and
* rail loads, the write header), written out here so that the controller's RWL reaches it.
* Supplies ramp from 0 in 0.3 ns; CLK pulse at 1.25-2.0 ns with ME = 0 sets the controller idle; ME rises
* at 1.7 ns. CLK rises every 10 ns from 5 ns; inputs change 0.5 ns after CLK falls, through kit buf_1.
* Edges: 5 ns write A=0 D=0, 15 ns write A=8 D=0, 25 ns write A=0 D=1, 35 ns write A=8 D=1, 45 ns read A=0, 55 ns write A=0 D=0, 65 ns read A=8, 75 ns read A=0.
* Loads as ctrl_cycle.sp where the slice does not carry them: OLE 100 fF, WEN 260 fF, SAE 55 fF, PRE 30 fF,
* ISO 40 fF, AL3 60 fF, LCKN 20 fF, SE 10 fF (the other 15 columns' gates; the wire is rk_slice1's).
* Prints per write (ns after the word line's 50 % rise): WA's 50 % fall, the write replica's flip (its N2
* across VDD/2 on the shifted rails), WX's 50 % fall, the rails' return (VDHX within 30 mV of VDH), the
* written cell's flip (N2 across VSL + VDD/2) and 90 % point (N1 at 90 % of VSL-to-VDH, 10 % for a 0), the
* word line's fall (the flip and 90 % point only where the cell changes: edges 2, 3, 5); per read Q0
* before the next edge.
.option method=gear reltol=1e-3 klu
.option chgtol=1e-13
VDDC VDD 0 PWL(0 0 0.3n {vdd})
VPPC VPP 0 PWL(0 0 0.3n {vpp})
VDHC VDH 0 PWL(0 0 0.3n {vdd+dvdh})
VSLC VSL 0 PWL(0 0 0.3n {vsl})
VHLC VHALF 0 PWL(0 0 0.3n {vdd/2})
VB vb 0 PWL(0 0 0.3n {vdd})
VCLK clk_s 0 PWL(0 0 1.2n 0 1.25n {vdd} 2.0n {vdd} 2.05n 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0 25n 0 25.05n {vdd} 30n {vdd} 30.05n 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0 45n 0 45.05n {vdd} 50n {vdd} 50.05n 0 55n 0 55.05n {vdd} 60n {vdd} 60.05n 0 65n 0 65.05n {vdd} 70n {vdd} 70.05n 0 75n 0 75.05n {vdd} 80n {vdd} 80.05n 0)
XBCLK clk_i clk_s vb 0 sg13g2_buf_1
VME me_s 0 PWL(0 0 1.7n 0 1.75n {vdd})
XBME me_i me_s vb 0 sg13g2_buf_1
VWE we_s 0 PWL(0 {vdd} 40.50n {vdd} 40.55n 0 50.50n 0 50.55n {vdd} 60.50n {vdd} 60.55n 0)
XBWE we_i we_s vb 0 sg13g2_buf_1
VA3 a3_s 0 PWL(0 0 10.50n 0 10.55n {vdd} 20.50n {vdd} 20.55n 0 30.50n 0 30.55n {vdd} 40.50n {vdd} 40.55n 0 60.50n 0 60.55n {vdd} 70.50n {vdd} 70.55n 0)
XBA3 a3_i a3_s vb 0 sg13g2_buf_1
VD d_s 0 PWL(0 0 20.50n 0 20.55n {vdd} 50.50n {vdd} 50.55n 0)
XBD d_i d_s vb 0 sg13g2_buf_1
XBA0 a0_i 0 vb 0 sg13g2_buf_1
XBA1 a1_i 0 vb 0 sg13g2_buf_1
XBA2 a2_i 0 vb 0 sg13g2_buf_1
XBTS tse_i 0 vb 0 sg13g2_buf_1
XC clk_i me_i we_i a0_i a1_i a2_i a3_i tse_i SE AL0 AL1 AL2 AL3 TSEL WLEN PRE ISO SAE WEN OLE WAT WAB LCKN HE RWL WDT WDB VDD VPP 0 rk_ctrl
* --- the column, as rk_slice1
XDEC AL0 AL1 AL2 AL3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD VPP 0 rk_rowdec
XREP RWL TSEL PRE SE VDD VDH VSL VPP 0 rk_replica
XRSWT WAT VDHT VSLT VDD VDH VSL VPP 0 rk_railsw
XRSWB WAB VDHB VSLB VDD VDH VSL VPP 0 rk_railsw
Cwat WAT 0 10f
Cwab WAB 0 10f
XWRPT WAT RWL PRE WDT VDHT VSLT VDD 0 rk_wrep
XWRPB WAB RWL PRE WDB VDHB VSLB VDD 0 rk_wrep
Cwdt WDT 0 10f
Cwdb WDB 0 10f
Crwlw RWL 0 8f
Cprew PRE 0 8f
XS0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDHT VSLT VDHB VSLB PRE ISO SAE WEN DL0 AL3 SAT0 SAB0 VDW VDD VPP VHALF 0 rk_slice
XDL0 d_i LCKN DL0 VDD 0 rk_dlat
XDO0 SAT0 SAB0 AL3 OLE Q0 VDD 0 rk_dout
Csat0 SAT0 0 1.2f
Csab0 SAB0 0 1.2f
Cq0 Q0 0 10f
Cwl0 WL0 0 54f
Cwl1 WL1 0 54f
Cwl2 WL2 0 54f
Cwl3 WL3 0 54f
Cwl4 WL4 0 54f
Cwl5 WL5 0 54f
Cwl6 WL6 0 54f
Cwl7 WL7 0 54f
Cwl8 WL8 0 54f
Cwl9 WL9 0 54f
Cwl10 WL10 0 54f
Cwl11 WL11 0 54f
Cwl12 WL12 0 54f
Cwl13 WL13 0 54f
Cwl14 WL14 0 54f
Cwl15 WL15 0 54f
* the other 15 slices' share of each half rail and their 120 cells' devices (rk_slice1)
Cvdht VDHT 0 495f
Cvslt VSLT 0 495f
Cvdhb VDHB 0 495f
Cvslb VSLB 0 495f
XWDH HE VDW VDD VPP 0 rk_wdhdr
Cvdw VDW 0 9.6f
Crwl RWL 0 9.6f
* the other 15 columns' control loads (ctrl_cycle.sp)
CLpre PRE 0 30f
CLiso ISO 0 40f
CLsae SAE 0 55f
CLwen WEN 0 260f
CLole OLE 0 100f
CLal3 AL3 0 60f
CLlck LCKN 0 20f
CLse SE 0 10f
.tran 10p 85n 0 50p
.save v(clk_i) v(WL0) v(WL8) v(RWL) v(WAT) v(WAB) v(xc.wx) v(WDT) v(WDB) v(VDHT) v(VSLT) v(VDHB) v(VSLB) v(PRE) v(WEN) v(SE) v(Q0) v(VDD) v(VDH) v(VSL) v(VPP) v(xs0.xc0.n1) v(xs0.xc0.n2) v(xs0.xc8.n1) v(xs0.xc8.n2) v(xwrpt.n1) v(xwrpt.n2) v(xwrpb.n1) v(xwrpb.n2) v(xs0.blt) v(xs0.blb)
.control
run
let vdf = v(vdd)[length(v(vdd))-1]
let vhf = v(vdh)[length(v(vdh))-1]
let vlf = v(vsl)[length(v(vsl))-1]
let vpf = v(vpp)[length(v(vpp))-1]
let vh = vdf/2
let wh = vpf/2
let hi90 = vlf + 0.9*(vhf - vlf)
let lo90 = vlf + 0.1*(vhf - vlf)
let mid = vlf + vdf/2
let hr = vhf - 0.03
* edge 0 (5 ns): write 0 to row 0
meas tran twl_0 when v(wl0)=wh rise=1 from=5.0n to=15.0n
meas tran twlf_0 when v(wl0)=wh fall=1 from=5.0n to=15.0n
meas tran twaf_0 when v(wat)=vh fall=1 from=5.0n to=15.0n
meas tran twar_0 when v(wat)=vh rise=1 from=5.0n to=15.0n
meas tran twx_0 when v(xc.wx)=vh fall=1 from=5.0n to=15.0n
meas tran trep_0 when v(xwrpt.n2)=vh fall=1 from=5.0n to=15.0n
meas tran tret_0 when v(vdht)=hr rise=1 from=$&twaf_0 to=15.0n
meas tran n1end_0 find v(xs0.xc0.n1) at=14.9n
let wa_rise_e0_w0_r0_ns = (twar_0 - twl_0)*1e9
echo "wa_rise_e0_w0_r0_ns = $&wa_rise_e0_w0_r0_ns"
let wa_fall_e0_w0_r0_ns = (twaf_0 - twl_0)*1e9
echo "wa_fall_e0_w0_r0_ns = $&wa_fall_e0_w0_r0_ns"
let replica_flip_e0_w0_r0_ns = (trep_0 - twl_0)*1e9
echo "replica_flip_e0_w0_r0_ns = $&replica_flip_e0_w0_r0_ns"
let wx_fall_e0_w0_r0_ns = (twx_0 - twl_0)*1e9
echo "wx_fall_e0_w0_r0_ns = $&wx_fall_e0_w0_r0_ns"
let rails_back_e0_w0_r0_ns = (tret_0 - twl_0)*1e9
echo "rails_back_e0_w0_r0_ns = $&rails_back_e0_w0_r0_ns"
let wl_fall_e0_w0_r0_ns = (twlf_0 - twl_0)*1e9
echo "wl_fall_e0_w0_r0_ns = $&wl_fall_e0_w0_r0_ns"
meas tran tclk_0 when v(clk_i)=vh rise=1 from=4.9n
let clk_to_wl_e0_w0_r0_ns = (twl_0 - tclk_0)*1e9
echo "clk_to_wl_e0_w0_r0_ns = $&clk_to_wl_e0_w0_r0_ns"
meas tran tpre_0 when v(pre)=wh rise=1 from=$&twl_0 to=16.0n
let done_e0_w0_r0_ns = (tpre_0 - tclk_0)*1e9
echo "write_done_e0_w0_r0_ns = $&done_e0_w0_r0_ns"
echo "n1_end_e0_w0_r0 = $&n1end_0"
* edge 1 (15 ns): write 0 to row 8
meas tran twl_1 when v(wl8)=wh rise=1 from=15.0n to=25.0n
meas tran twlf_1 when v(wl8)=wh fall=1 from=15.0n to=25.0n
meas tran twaf_1 when v(wab)=vh fall=1 from=15.0n to=25.0n
meas tran twar_1 when v(wab)=vh rise=1 from=15.0n to=25.0n
meas tran twx_1 when v(xc.wx)=vh fall=1 from=15.0n to=25.0n
meas tran trep_1 when v(xwrpb.n2)=vh fall=1 from=15.0n to=25.0n
meas tran tret_1 when v(vdhb)=hr rise=1 from=$&twaf_1 to=25.0n
meas tran n1end_1 find v(xs0.xc8.n1) at=24.9n
let wa_rise_e1_w0_r8_ns = (twar_1 - twl_1)*1e9
echo "wa_rise_e1_w0_r8_ns = $&wa_rise_e1_w0_r8_ns"
let wa_fall_e1_w0_r8_ns = (twaf_1 - twl_1)*1e9
echo "wa_fall_e1_w0_r8_ns = $&wa_fall_e1_w0_r8_ns"
let replica_flip_e1_w0_r8_ns = (trep_1 - twl_1)*1e9
echo "replica_flip_e1_w0_r8_ns = $&replica_flip_e1_w0_r8_ns"
let wx_fall_e1_w0_r8_ns = (twx_1 - twl_1)*1e9
echo "wx_fall_e1_w0_r8_ns = $&wx_fall_e1_w0_r8_ns"
let rails_back_e1_w0_r8_ns = (tret_1 - twl_1)*1e9
echo "rails_back_e1_w0_r8_ns = $&rails_back_e1_w0_r8_ns"
let wl_fall_e1_w0_r8_ns = (twlf_1 - twl_1)*1e9
echo "wl_fall_e1_w0_r8_ns = $&wl_fall_e1_w0_r8_ns"
meas tran tclk_1 when v(clk_i)=vh rise=1 from=14.9n
let clk_to_wl_e1_w0_r8_ns = (twl_1 - tclk_1)*1e9
echo "clk_to_wl_e1_w0_r8_ns = $&clk_to_wl_e1_w0_r8_ns"
meas tran tpre_1 when v(pre)=wh rise=1 from=$&twl_1 to=26.0n
let done_e1_w0_r8_ns = (tpre_1 - tclk_1)*1e9
echo "write_done_e1_w0_r8_ns = $&done_e1_w0_r8_ns"
echo "n1_end_e1_w0_r8 = $&n1end_1"
* edge 2 (25 ns): write 1 to row 0
meas tran twl_2 when v(wl0)=wh rise=1 from=25.0n to=35.0n
meas tran twlf_2 when v(wl0)=wh fall=1 from=25.0n to=35.0n
meas tran twaf_2 when v(wat)=vh fall=1 from=25.0n to=35.0n
meas tran twar_2 when v(wat)=vh rise=1 from=25.0n to=35.0n
meas tran twx_2 when v(xc.wx)=vh fall=1 from=25.0n to=35.0n
meas tran trep_2 when v(xwrpt.n2)=vh fall=1 from=25.0n to=35.0n
meas tran tret_2 when v(vdht)=hr rise=1 from=$&twaf_2 to=35.0n
meas tran tfl_2 when v(xs0.xc0.n2)=mid fall=1 from=25.0n to=35.0n
meas tran t90_2 when v(xs0.xc0.n1)=hi90 rise=1 from=25.0n to=35.0n
meas tran n1end_2 find v(xs0.xc0.n1) at=34.9n
let wa_rise_e2_w1_r0_ns = (twar_2 - twl_2)*1e9
echo "wa_rise_e2_w1_r0_ns = $&wa_rise_e2_w1_r0_ns"
let wa_fall_e2_w1_r0_ns = (twaf_2 - twl_2)*1e9
echo "wa_fall_e2_w1_r0_ns = $&wa_fall_e2_w1_r0_ns"
let replica_flip_e2_w1_r0_ns = (trep_2 - twl_2)*1e9
echo "replica_flip_e2_w1_r0_ns = $&replica_flip_e2_w1_r0_ns"
let wx_fall_e2_w1_r0_ns = (twx_2 - twl_2)*1e9
echo "wx_fall_e2_w1_r0_ns = $&wx_fall_e2_w1_r0_ns"
let rails_back_e2_w1_r0_ns = (tret_2 - twl_2)*1e9
echo "rails_back_e2_w1_r0_ns = $&rails_back_e2_w1_r0_ns"
let cell_flip_e2_w1_r0_ns = (tfl_2 - twl_2)*1e9
echo "cell_flip_e2_w1_r0_ns = $&cell_flip_e2_w1_r0_ns"
let t90_e2_w1_r0_ns = (t90_2 - twl_2)*1e9
echo "t90_e2_w1_r0_ns = $&t90_e2_w1_r0_ns"
let wl_fall_e2_w1_r0_ns = (twlf_2 - twl_2)*1e9
echo "wl_fall_e2_w1_r0_ns = $&wl_fall_e2_w1_r0_ns"
meas tran tclk_2 when v(clk_i)=vh rise=1 from=24.9n
let clk_to_wl_e2_w1_r0_ns = (twl_2 - tclk_2)*1e9
echo "clk_to_wl_e2_w1_r0_ns = $&clk_to_wl_e2_w1_r0_ns"
meas tran tpre_2 when v(pre)=wh rise=1 from=$&twl_2 to=36.0n
let done_e2_w1_r0_ns = (tpre_2 - tclk_2)*1e9
echo "write_done_e2_w1_r0_ns = $&done_e2_w1_r0_ns"
echo "n1_end_e2_w1_r0 = $&n1end_2"
* edge 3 (35 ns): write 1 to row 8
meas tran twl_3 when v(wl8)=wh rise=1 from=35.0n to=45.0n
meas tran twlf_3 when v(wl8)=wh fall=1 from=35.0n to=45.0n
meas tran twaf_3 when v(wab)=vh fall=1 from=35.0n to=45.0n
meas tran twar_3 when v(wab)=vh rise=1 from=35.0n to=45.0n
meas tran twx_3 when v(xc.wx)=vh fall=1 from=35.0n to=45.0n
meas tran trep_3 when v(xwrpb.n2)=vh fall=1 from=35.0n to=45.0n
meas tran tret_3 when v(vdhb)=hr rise=1 from=$&twaf_3 to=45.0n
meas tran tfl_3 when v(xs0.xc8.n2)=mid fall=1 from=35.0n to=45.0n
meas tran t90_3 when v(xs0.xc8.n1)=hi90 rise=1 from=35.0n to=45.0n
meas tran n1end_3 find v(xs0.xc8.n1) at=44.9n
let wa_rise_e3_w1_r8_ns = (twar_3 - twl_3)*1e9
echo "wa_rise_e3_w1_r8_ns = $&wa_rise_e3_w1_r8_ns"
let wa_fall_e3_w1_r8_ns = (twaf_3 - twl_3)*1e9
echo "wa_fall_e3_w1_r8_ns = $&wa_fall_e3_w1_r8_ns"
let replica_flip_e3_w1_r8_ns = (trep_3 - twl_3)*1e9
echo "replica_flip_e3_w1_r8_ns = $&replica_flip_e3_w1_r8_ns"
let wx_fall_e3_w1_r8_ns = (twx_3 - twl_3)*1e9
echo "wx_fall_e3_w1_r8_ns = $&wx_fall_e3_w1_r8_ns"
let rails_back_e3_w1_r8_ns = (tret_3 - twl_3)*1e9
echo "rails_back_e3_w1_r8_ns = $&rails_back_e3_w1_r8_ns"
let cell_flip_e3_w1_r8_ns = (tfl_3 - twl_3)*1e9
echo "cell_flip_e3_w1_r8_ns = $&cell_flip_e3_w1_r8_ns"
let t90_e3_w1_r8_ns = (t90_3 - twl_3)*1e9
echo "t90_e3_w1_r8_ns = $&t90_e3_w1_r8_ns"
let wl_fall_e3_w1_r8_ns = (twlf_3 - twl_3)*1e9
echo "wl_fall_e3_w1_r8_ns = $&wl_fall_e3_w1_r8_ns"
meas tran tclk_3 when v(clk_i)=vh rise=1 from=34.9n
let clk_to_wl_e3_w1_r8_ns = (twl_3 - tclk_3)*1e9
echo "clk_to_wl_e3_w1_r8_ns = $&clk_to_wl_e3_w1_r8_ns"
meas tran tpre_3 when v(pre)=wh rise=1 from=$&twl_3 to=46.0n
let done_e3_w1_r8_ns = (tpre_3 - tclk_3)*1e9
echo "write_done_e3_w1_r8_ns = $&done_e3_w1_r8_ns"
echo "n1_end_e3_w1_r8 = $&n1end_3"
* edge 4 (45 ns): read row 0
meas tran q_4 find v(q0) at=54.9n
echo "q0_e4_r0 = $&q_4"
* edge 5 (55 ns): write 0 to row 0
meas tran twl_5 when v(wl0)=wh rise=1 from=55.0n to=65.0n
meas tran twlf_5 when v(wl0)=wh fall=1 from=55.0n to=65.0n
meas tran twaf_5 when v(wat)=vh fall=1 from=55.0n to=65.0n
meas tran twar_5 when v(wat)=vh rise=1 from=55.0n to=65.0n
meas tran twx_5 when v(xc.wx)=vh fall=1 from=55.0n to=65.0n
meas tran trep_5 when v(xwrpt.n2)=vh fall=1 from=55.0n to=65.0n
meas tran tret_5 when v(vdht)=hr rise=1 from=$&twaf_5 to=65.0n
meas tran tfl_5 when v(xs0.xc0.n2)=mid rise=1 from=55.0n to=65.0n
meas tran t90_5 when v(xs0.xc0.n1)=lo90 fall=1 from=55.0n to=65.0n
meas tran n1end_5 find v(xs0.xc0.n1) at=64.9n
let wa_rise_e5_w0_r0_ns = (twar_5 - twl_5)*1e9
echo "wa_rise_e5_w0_r0_ns = $&wa_rise_e5_w0_r0_ns"
let wa_fall_e5_w0_r0_ns = (twaf_5 - twl_5)*1e9
echo "wa_fall_e5_w0_r0_ns = $&wa_fall_e5_w0_r0_ns"
let replica_flip_e5_w0_r0_ns = (trep_5 - twl_5)*1e9
echo "replica_flip_e5_w0_r0_ns = $&replica_flip_e5_w0_r0_ns"
let wx_fall_e5_w0_r0_ns = (twx_5 - twl_5)*1e9
echo "wx_fall_e5_w0_r0_ns = $&wx_fall_e5_w0_r0_ns"
let rails_back_e5_w0_r0_ns = (tret_5 - twl_5)*1e9
echo "rails_back_e5_w0_r0_ns = $&rails_back_e5_w0_r0_ns"
let cell_flip_e5_w0_r0_ns = (tfl_5 - twl_5)*1e9
echo "cell_flip_e5_w0_r0_ns = $&cell_flip_e5_w0_r0_ns"
let t90_e5_w0_r0_ns = (t90_5 - twl_5)*1e9
echo "t90_e5_w0_r0_ns = $&t90_e5_w0_r0_ns"
let wl_fall_e5_w0_r0_ns = (twlf_5 - twl_5)*1e9
echo "wl_fall_e5_w0_r0_ns = $&wl_fall_e5_w0_r0_ns"
meas tran tclk_5 when v(clk_i)=vh rise=1 from=54.9n
let clk_to_wl_e5_w0_r0_ns = (twl_5 - tclk_5)*1e9
echo "clk_to_wl_e5_w0_r0_ns = $&clk_to_wl_e5_w0_r0_ns"
meas tran tpre_5 when v(pre)=wh rise=1 from=$&twl_5 to=66.0n
let done_e5_w0_r0_ns = (tpre_5 - tclk_5)*1e9
echo "write_done_e5_w0_r0_ns = $&done_e5_w0_r0_ns"
echo "n1_end_e5_w0_r0 = $&n1end_5"
* edge 6 (65 ns): read row 8
meas tran q_6 find v(q0) at=74.9n
echo "q0_e6_r8 = $&q_6"
* edge 7 (75 ns): read row 0
meas tran q_7 find v(q0) at=84.9n
echo "q0_e7_r0 = $&q_7"
* the worse written 1 of the two halves (the write_t90 row's figure name), and its WA fall
let t90_ns = t90_e2_w1_r0_ns
let wa_fall_ns = wa_fall_e2_w1_r0_ns
if t90_e3_w1_r8_ns > t90_ns
  let t90_ns = t90_e3_w1_r8_ns
  let wa_fall_ns = wa_fall_e3_w1_r8_ns
end
echo "t90_ns = $&t90_ns"
echo "wa_fall_at_worse_ns = $&wa_fall_ns"
.endc
.end
