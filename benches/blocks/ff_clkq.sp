ff_clkq: a kit flip-flop's clock-to-Q (sg13g2_dfrbp_1) clocked through a kit buf_1 from the bench's CLK source
* CLK source edges (50 ps) at 5, 15, 25 ns; D toggles at 10 and 20 ns (Q rises at 15, falls at 25).
* Q loaded by a kit buf_1's input (the macro pin's bench buffer) and 5 fF of wire.
VB vb 0 {vdd}
VCLK clk_s 0 PWL(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0 25n 0 25.05n {vdd} 30n {vdd} 30.05n 0)
XBC clk clk_s vb 0 sg13g2_buf_1
VD d 0 PWL(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0)
VR rb 0 {vdd}
XFF q qn clk d rb vb 0 sg13g2_dfrbp_1
XL qo q vb 0 sg13g2_buf_1
CQ q 0 5f
.tran 5p 30n 0 5p
.control
run
let vh = v(vb)[length(v(vb))-1]/2
meas tran tq_r when v(q)=vh rise=1 from=15n
meas tran tq_f when v(q)=vh fall=1 from=25n
meas tran tc_r when v(clk)=vh rise=1 from=15n
meas tran tc_f when v(clk)=vh rise=1 from=25n
let src_to_q_rise_ns = (tq_r - 15n)*1e9
let src_to_q_fall_ns = (tq_f - 25n)*1e9
let pin_to_q_rise_ns = (tq_r - tc_r)*1e9
let pin_to_q_fall_ns = (tq_f - tc_f)*1e9
print src_to_q_rise_ns src_to_q_fall_ns pin_to_q_rise_ns pin_to_q_fall_ns
.endc
.end
