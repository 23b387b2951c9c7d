dout_hold: idle current of rk_dout (OLE = 0, SAT = SAB = VHALF) for Q = 0/1 and A3 = 0/1, from a transient
* Run at ff 0.85 V 85 C. Four instances, each on its own VDD source; A3 and OLE from kit buffers on a
* bench supply; Q starts at its value by .ic and the keeper holds it; Q loaded by a kit buffer input
* and 10 fF as in the macro. Averages over 30-40 ns (inputs constant from t = 0).
.option method=gear reltol=1e-3 klu
VB vb 0 {vdd}
VH vh 0 {vdd/2}
V00 vd00 0 {vdd}
V01 vd01 0 {vdd}
V10 vd10 0 {vdd}
V11 vd11 0 {vdd}
VA0 a0s 0 0
VA1 a1s 0 {vdd}
VO os 0 0
XBA0 a0 a0s vb 0 sg13g2_buf_1
XBA1 a1 a1s vb 0 sg13g2_buf_1
XBO ole os vb 0 sg13g2_buf_1
* instance qA: Q = q, A3 = A
X00 vh vh a0 ole q00 vd00 0 rk_dout
X01 vh vh a1 ole q01 vd01 0 rk_dout
X10 vh vh a0 ole q10 vd10 0 rk_dout
X11 vh vh a1 ole q11 vd11 0 rk_dout
XL00 l00 q00 vb 0 sg13g2_buf_1
XL01 l01 q01 vb 0 sg13g2_buf_1
XL10 l10 q10 vb 0 sg13g2_buf_1
XL11 l11 q11 vb 0 sg13g2_buf_1
C00 q00 0 10f
C01 q01 0 10f
C10 q10 0 10f
C11 q11 0 10f
.ic v(q00)=0 v(q01)=0 v(q10)={vdd} v(q11)={vdd}
.tran 100p 40n 0 100p
.control
run
meas tran a00 avg i(V00) from=30n to=40n
meas tran a01 avg i(V01) from=30n to=40n
meas tran a10 avg i(V10) from=30n to=40n
meas tran a11 avg i(V11) from=30n to=40n
let i_q0a0_na = -a00*1e9
let i_q0a1_na = -a01*1e9
let i_q1a0_na = -a10*1e9
let i_q1a1_na = -a11*1e9
let i_mean_na = (i_q0a0_na + i_q0a1_na + i_q1a0_na + i_q1a1_na)/4
print i_q0a0_na i_q0a1_na i_q1a0_na i_q1a1_na i_mean_na
meas tran q00_end find v(q00) at=40n
meas tran q10_end find v(q10) at=40n
.endc
.end
