dlat_timing: one rk_dlat at the column's use: D settles while the latch is closed, LCK falls (the
* access ends), D passes to DL; LCK rises (the next edge) and DL must hold while D changes.
* LCK from a kit buf_4 (the controller's LCK driver carries 16 column latches), D from a buf_1.
* DL loaded with 10 fF. Times from 50% to 50%.
*  5 ns: LCK rises (closed). 6 ns: D rises. 10 ns: LCK falls -> DL rises (lck_to_dl_rise).
*  15 ns: LCK rises. 16 ns: D falls. 20 ns: LCK falls -> DL falls (lck_to_dl_fall).
*  23 ns: D rises while open (d_to_dl_rise); 26 ns: D falls (d_to_dl_fall).
*  30 ns: LCK rises with D = 0, 30.05 ns: D rises (hold: DL must stay low, dl_max_closed).
*  Set-up: D -> B (the node the keeper holds) for the edge: d_to_b_rise / d_to_b_fall.
.option method=gear reltol=1e-3 klu
VB vb 0 {vdd}
VDDL vddl 0 {vdd}
VL ls 0 PWL(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0 30n 0 30.05n {vdd})
VD ds 0 PWL(0 0 6n 0 6.05n {vdd} 16n {vdd} 16.05n 0 23n 0 23.05n {vdd} 26n {vdd} 26.05n 0 30.05n 0 30.1n {vdd})
XBL lck ls vb 0 sg13g2_buf_4
CLK lck 0 40f
XBD d ds vb 0 sg13g2_buf_1
XL d lck dl vddl 0 rk_dlat
CDL dl 0 10f
.tran 10p 40n 0 10p
.control
run
let vh = v(vddl)[0]/2
meas tran tl1 when v(lck)=$&vh fall=1 from=9n
meas tran td1 when v(dl)=$&vh rise=1 from=9n
let lck_to_dl_rise_ns = (td1 - tl1)*1e9
meas tran tl2 when v(lck)=$&vh fall=1 from=19n
meas tran td2 when v(dl)=$&vh fall=1 from=19n
let lck_to_dl_fall_ns = (td2 - tl2)*1e9
meas tran td3 when v(d)=$&vh rise=1 from=22n
meas tran tq3 when v(dl)=$&vh rise=1 from=22n
let d_to_dl_rise_ns = (tq3 - td3)*1e9
meas tran tb3 when v(xl.b)=$&vh fall=1 from=22n
let d_to_b_rise_ns = (tb3 - td3)*1e9
meas tran td4 when v(d)=$&vh fall=1 from=25n
meas tran tq4 when v(dl)=$&vh fall=1 from=25n
let d_to_dl_fall_ns = (tq4 - td4)*1e9
meas tran tb4 when v(xl.b)=$&vh rise=1 from=25n
let d_to_b_fall_ns = (tb4 - td4)*1e9
print lck_to_dl_rise_ns lck_to_dl_fall_ns d_to_dl_rise_ns d_to_dl_fall_ns d_to_b_rise_ns d_to_b_fall_ns
meas tran dl_max_closed max v(dl) from=30.5n to=40n
meas tran b_min_closed min v(xl.b) from=30.5n to=40n
.endc
.end
