dlat_hold: idle (LCKN = 1, open) current of one rk_dlat for D = 0 and for D = 1, from a transient
* Run at ff 0.85 V 85 C. Each latch has its own VDD source; D and LCKN from kit buffers on a bench
* supply (not counted). DL loaded with 10 fF (a write driver's data gates and wire). D and LCKN are
* constant from t = 0 (stack nodes settle through nA currents; an edge in the run would add their
* charging current). Averages over 80-100 ns.
.option method=gear reltol=1e-3 klu
VB vb 0 {vdd}
V0 vdd0 0 {vdd}
V1 vdd1 0 {vdd}
VD0 d0s 0 0
VD1 d1s 0 {vdd}
VL ls 0 {vdd}
XB0 d0 d0s vb 0 sg13g2_buf_1
XB1 d1 d1s vb 0 sg13g2_buf_1
XBL lckn ls vb 0 sg13g2_buf_1
XL0 d0 lckn dl0 vdd0 0 rk_dlat
XL1 d1 lckn dl1 vdd1 0 rk_dlat
C0 dl0 0 10f
C1 dl1 0 10f
.tran 100p 100n 0 100p
.control
run
meas tran i0 avg i(V0) from=80n to=100n
meas tran i1 avg i(V1) from=80n to=100n
let i_d0_na = -i0*1e9
let i_d1_na = -i1*1e9
let i_mean_na = (i_d0_na + i_d1_na)/2
print i_d0_na i_d1_na i_mean_na
meas tran dl0_end find v(dl0) at=100n
meas tran dl1_end find v(dl1) at=100n
.endc
.end
