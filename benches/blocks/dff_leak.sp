rk_dff hold leakage: four flip-flops, one per hold state (D, CK) = 00 01 10 11, each on its own supply
* D and CK come from kit buffers on the bench supply VBENCH (not counted). Each flip-flop first
* captures D on a clock edge (so Q = D), then the clock stops at its hold level; the supply current
* is averaged over 1 us of a transient (not .op) after 2 us, once the stacks' inner nodes have settled.
.option method=gear reltol=1e-4
VBENCH vb 0 {vdd}
V00 v00 0 {vdd}
V01 v01 0 {vdd}
V10 v10 0 {vdd}
V11 v11 0 {vdd}
VCK0 cks0 0 PWL(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0)
VCK1 cks1 0 PWL(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 6n 0 6.05n {vdd})
XBC0 ck0 cks0 vb 0 sg13g2_buf_1
XBC1 ck1 cks1 vb 0 sg13g2_buf_1
VDL dl 0 0
VDH dh 0 {vdd}
XBD0 d0 dl vb 0 sg13g2_buf_1
XBD1 d1 dh vb 0 sg13g2_buf_1
XF00 d0 ck0 q00 v00 0 rk_dff
XF01 d0 ck1 q01 v01 0 rk_dff
XF10 d1 ck0 q10 v10 0 rk_dff
XF11 d1 ck1 q11 v11 0 rk_dff
.tran 50p 3u
.control
run
meas tran i_d0_ck0 avg i(V00) from=2u to=3u
meas tran i_d0_ck1 avg i(V01) from=2u to=3u
meas tran i_d1_ck0 avg i(V10) from=2u to=3u
meas tran i_d1_ck1 avg i(V11) from=2u to=3u
meas tran q_d0 find v(q00) at=3u
meas tran q_d1 find v(q10) at=3u
let ileak_d0_ck0_na = -i_d0_ck0*1e9
let ileak_d0_ck1_na = -i_d0_ck1*1e9
let ileak_d1_ck0_na = -i_d1_ck0*1e9
let ileak_d1_ck1_na = -i_d1_ck1*1e9
print ileak_d0_ck0_na ileak_d0_ck1_na ileak_d1_ck0_na ileak_d1_ck1_na
.endc
.end
