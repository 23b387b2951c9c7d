dlat_timing: one rk_dlat at the column's use: D settles while the latch is closed, LCKN rises (the
* access ends), D passes to DL; LCKN falls (the next edge's close) and DL must hold while D changes.
* LCKN from a kit buf_4 (the controller's LCKN driver carries 16 column latches), D from a buf_1.
* DL loaded with 10 fF. Times from 50% to 50%.
*  5 ns: LCKN falls (closed). 6 ns: D rises. 10 ns: LCKN rises -> DL rises (lckn_to_dl_rise).
*  15 ns: LCKN falls. 16 ns: D falls. 20 ns: LCKN rises -> DL falls (lckn_to_dl_fall).
*  23 ns: D rises while open (d_to_dl_rise); 26 ns: D falls (d_to_dl_fall).
*  30 ns: LCKN falls with D = 0, 30.05 ns: D rises (hold: DL must stay low, dl_max_closed, and SN,
*  the set side's gate, must stay high, sn_min_closed).
*  Set-up: D to the gating NAND's output that sets or resets the pair: d_to_sn_fall (D rising) and
*  d_to_rn_fall (D falling).
.option method=gear reltol=1e-3 klu
VB vb 0 {vdd}
VDDL vddl 0 {vdd}
VL ls 0 PWL(0 {vdd} 5n {vdd} 5.05n 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0)
VD ds 0 PWL(0 0 6n 0 6.05n {vdd} 16n {vdd} 16.05n 0 23n 0 23.05n {vdd} 26n {vdd} 26.05n 0 30.05n 0 30.1n {vdd})
XBL lckn ls vb 0 sg13g2_buf_4
CLK lckn 0 40f
XBD d ds vb 0 sg13g2_buf_1
XL d lckn dl vddl 0 rk_dlat
CDL dl 0 10f
.tran 10p 40n 0 10p
.control
run
let vh = v(vddl)[0]/2
meas tran tl1 when v(lckn)=$&vh rise=1 from=9n
meas tran td1 when v(dl)=$&vh rise=1 from=9n
let lckn_to_dl_rise_ns = (td1 - tl1)*1e9
meas tran tl2 when v(lckn)=$&vh rise=1 from=19n
meas tran td2 when v(dl)=$&vh fall=1 from=19n
let lckn_to_dl_fall_ns = (td2 - tl2)*1e9
meas tran td3 when v(d)=$&vh rise=1 from=22n
meas tran tq3 when v(dl)=$&vh rise=1 from=22n
let d_to_dl_rise_ns = (tq3 - td3)*1e9
meas tran ts3 when v(xl.sn)=$&vh fall=1 from=22n
let d_to_sn_fall_ns = (ts3 - td3)*1e9
meas tran td4 when v(d)=$&vh fall=1 from=25n
meas tran tq4 when v(dl)=$&vh fall=1 from=25n
let d_to_dl_fall_ns = (tq4 - td4)*1e9
meas tran tr4 when v(xl.rn)=$&vh fall=1 from=25n
let d_to_rn_fall_ns = (tr4 - td4)*1e9
print lckn_to_dl_rise_ns lckn_to_dl_fall_ns d_to_dl_rise_ns d_to_dl_fall_ns d_to_sn_fall_ns d_to_rn_fall_ns
meas tran dl_max_closed max v(dl) from=30.5n to=40n
meas tran sn_min_closed min v(xl.sn) from=30.5n to=40n
.endc
.end
