col_loads: one column's load on each control line that the controller drives into all sixteen
* Each column block alone, its control pin driven by an ideal source through a 0 V ammeter with
* 100 ps edges, its other pins at their levels during an access (bit lines, latch nodes and SA rails
* at VDD/2, VDW at VDD, D and A3 low). The charge the source gives over a rise (0 to its level) and
* over a fall, divided by that level, is the pin's equivalent capacitance for each edge (gate,
* overlap and the Miller of the nodes it moves): the record of each block's load on the controller's
* lines (doc/blocks/column.md; the column benches carry the other columns' real devices instead).
*  PRE (rk_preq), ISO (rk_sa), SAE (rk_sad): 0 <-> VPP. WEN and A3 (rk_wdrv), OLE and A3 (rk_dout),
*  LCK (rk_dlat): 0 <-> VDD. Rise at 2 ns, fall at 6 ns; the charge over 1.5 ns from each edge.
.option method=gear reltol=1e-3 klu
VDDL vdd 0 {vdd}
VPPL vpp 0 {vpp}
VHL vhalf 0 {vdd/2}
* --- the drives
VPRE pre_s 0 PWL(0 0 2n 0 2.1n {vpp} 6n {vpp} 6.1n 0)
VAPRE pre_s pre 0
VISO iso_s 0 PWL(0 0 2n 0 2.1n {vpp} 6n {vpp} 6.1n 0)
VAISO iso_s iso 0
VSAE sae_s 0 PWL(0 0 2n 0 2.1n {vpp} 6n {vpp} 6.1n 0)
VASAE sae_s sae 0
VWEN wen_s 0 PWL(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)
VAWEN wen_s wen 0
VA3W a3w_s 0 PWL(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)
VAA3W a3w_s a3w 0
VOLE ole_s 0 PWL(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)
VAOLE ole_s ole 0
VA3D a3d_s 0 PWL(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)
VAA3D a3d_s a3d 0
VLCK lck_s 0 PWL(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)
VALCK lck_s lck 0
* --- the blocks (one copy each; nodes at the access's levels)
Xpreq vhalf vhalf pre vhalf 0 rk_preq
Xsa vhalf vhalf iso vhalf vhalf vhalf vhalf vpp 0 rk_sa
Xsad sae spl snl vpp vhalf 0 rk_sad
Cspl spl 0 5f
Csnl snl 0 5f
* WEN with A3 low; A3 with WEN low (its crossbar gates)
Xwdrv1 0 0 wen vhalf vhalf vdd vdd 0 rk_wdrv
Xwdrv2 0 a3w 0 vhalf vhalf vdd vdd 0 rk_wdrv
* OLE with A3 low; A3 with OLE low
Xdout1 vhalf vhalf 0 ole q1 vdd 0 rk_dout
Cq1 q1 0 10f
Xdout2 vhalf vhalf a3d 0 q2 vdd 0 rk_dout
Cq2 q2 0 10f
Xdlat 0 lck dl vdd 0 rk_dlat
Cdl dl 0 10f
.tran 10p 8n 0 10p
.control
run
let vdd_ = v(vdd)[0]
let vpp_ = v(vpp)[0]
meas tran qr_pre integ i(vapre) from=2n to=3.5n
meas tran qf_pre integ i(vapre) from=6n to=7.5n
let c_pre_rise_ff = qr_pre/vpp_*1e15
let c_pre_fall_ff = -qf_pre/vpp_*1e15
echo "c_pre_rise_ff = $&c_pre_rise_ff"
echo "c_pre_fall_ff = $&c_pre_fall_ff"
meas tran qr_iso integ i(vaiso) from=2n to=3.5n
meas tran qf_iso integ i(vaiso) from=6n to=7.5n
let c_iso_rise_ff = qr_iso/vpp_*1e15
let c_iso_fall_ff = -qf_iso/vpp_*1e15
echo "c_iso_rise_ff = $&c_iso_rise_ff"
echo "c_iso_fall_ff = $&c_iso_fall_ff"
meas tran qr_sae integ i(vasae) from=2n to=3.5n
meas tran qf_sae integ i(vasae) from=6n to=7.5n
let c_sae_rise_ff = qr_sae/vpp_*1e15
let c_sae_fall_ff = -qf_sae/vpp_*1e15
echo "c_sae_rise_ff = $&c_sae_rise_ff"
echo "c_sae_fall_ff = $&c_sae_fall_ff"
meas tran qr_wen integ i(vawen) from=2n to=3.5n
meas tran qf_wen integ i(vawen) from=6n to=7.5n
let c_wen_rise_ff = qr_wen/vdd_*1e15
let c_wen_fall_ff = -qf_wen/vdd_*1e15
echo "c_wen_rise_ff = $&c_wen_rise_ff"
echo "c_wen_fall_ff = $&c_wen_fall_ff"
meas tran qr_a3w integ i(vaa3w) from=2n to=3.5n
meas tran qf_a3w integ i(vaa3w) from=6n to=7.5n
let c_a3w_rise_ff = qr_a3w/vdd_*1e15
let c_a3w_fall_ff = -qf_a3w/vdd_*1e15
echo "c_a3w_rise_ff = $&c_a3w_rise_ff"
echo "c_a3w_fall_ff = $&c_a3w_fall_ff"
meas tran qr_ole integ i(vaole) from=2n to=3.5n
meas tran qf_ole integ i(vaole) from=6n to=7.5n
let c_ole_rise_ff = qr_ole/vdd_*1e15
let c_ole_fall_ff = -qf_ole/vdd_*1e15
echo "c_ole_rise_ff = $&c_ole_rise_ff"
echo "c_ole_fall_ff = $&c_ole_fall_ff"
meas tran qr_a3d integ i(vaa3d) from=2n to=3.5n
meas tran qf_a3d integ i(vaa3d) from=6n to=7.5n
let c_a3d_rise_ff = qr_a3d/vdd_*1e15
let c_a3d_fall_ff = -qf_a3d/vdd_*1e15
echo "c_a3d_rise_ff = $&c_a3d_rise_ff"
echo "c_a3d_fall_ff = $&c_a3d_fall_ff"
meas tran qr_lck integ i(valck) from=2n to=3.5n
meas tran qf_lck integ i(valck) from=6n to=7.5n
let c_lck_rise_ff = qr_lck/vdd_*1e15
let c_lck_fall_ff = -qf_lck/vdd_*1e15
echo "c_lck_rise_ff = $&c_lck_rise_ff"
echo "c_lck_fall_ff = $&c_lck_fall_ff"
.endc
.end
