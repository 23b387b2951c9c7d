wa_write: one column half written through rk_wdrv with the write assist (rk_railsw) in place
* Schematic bench, plain ngspice. Supplies ramp from 0 V (0.5 ohm, 100 pF each). Controls from PWL
* sources through kit buffers on a bench supply; WA through sg13g2_buf_1 then sg13g2_buf_8 (the
* controller's line driver); the word lines from a bench VPP driver (two inverters at VPP, PWL input)
* into 54.6 fF (15 other access gates and the Metal1 line, as rk_slice1).
* 8 rk_cell5t on BLT (rows 0-7 of the top half) on the switched rails VDHX/VSLX, each rail also
* loaded with 0.38 pF for the other 120 cells of the half, n-well and wire. BLT, BLB 12 fF each.
* Cycles (A3 = 0): 1) write 1 to row 1 (so another row of the half holds a 1); 2) write 1 to row 0;
* 3) write 0 to row 0. WEN rises 1.5 ns before the word line's source edge (rk_wdrv needs about 1 ns
* at ss to drive its line: PT through three nMOS in series) and falls after it.
* Prints per write: t90 (word line 50 % to N1 at 90 % of VSL-to-VDH, 10 % for a 0), flip time
* (N2 across VSL + VDD/2), rails' shift and return times (from WA's edges, within 30 mV), word-line
* pulse width, and the largest excursion of N1 of row 1 (holding 1) and row 2 (holding 0).
VDDs vdd_s 0 PWL(0 0 0.2n 0 1.2n {vdd})
VDHs vdh_s 0 PWL(0 0 0.2n 0 1.2n {vdd+dvdh})
VSLs vsl_s 0 PWL(0 0 0.2n 0 1.2n {vsl})
VPPs vpp_s 0 PWL(0 0 0.2n 0 1.2n {vpp})
VHLs vhl_s 0 PWL(0 0 0.2n 0 1.2n {vdd/2})
RDD vdd_s VDD 0.5
RDH vdh_s VDH 0.5
RSL vsl_s VSL 0.5
RPP vpp_s VPP 0.5
RHL vhl_s VHALF 0.5
CDD VDD 0 100p
CDH VDH 0 100p
CSL VSL 0 100p
CPP VPP 0 100p
CHL VHALF 0 100p
VBs vddb 0 PWL(0 0 0.2n 0 1.2n {vdd})
VBPs vppb 0 PWL(0 0 0.2n 0 1.2n {vpp})
* --- inputs
Vd ds 0 PWL(0 0 3n 0 3.05n {vdd} 23n {vdd} 23.05n 0)
XBD D ds vddb 0 sg13g2_buf_1
Va3 a3s 0 0
XBA A3 a3s vddb 0 sg13g2_buf_1
Vwen wens 0 PWL(0 0 4n 0 4.05n {vdd} 7.5n {vdd} 7.55n 0 14n 0 14.05n {vdd} 17.5n {vdd} 17.55n 0 24n 0 24.05n {vdd} 27.5n {vdd} 27.55n 0)
XBW WEN wens vddb 0 sg13g2_buf_1
* WA: source edges 0.8 ns before and 0.2 ns after the word line's rising source edge: the two kit
* buffers are slower than the VPP driver, so WA reaches its pin with the word line at ss and falls
* about 1.0 ns after it
Vwa was 0 PWL(0 0 4.7n 0 4.75n {vdd} 5.7n {vdd} 5.75n 0 14.7n 0 14.75n {vdd} 15.7n {vdd} 15.75n 0 24.7n 0 24.75n {vdd} 25.7n {vdd} 25.75n 0)
XBWA wa1 was vddb 0 sg13g2_buf_1
XBWA8 WA wa1 vddb 0 sg13g2_buf_8
* word lines: bench VPP driver (PWL at VPP level into two VPP inverters), 1.5 ns pulse at the source
.subckt benchwl IN OUT VP VS
XP1 m IN VP VP sg13_lv_pmos w=2u l=0.13u ng=1
XN1 m IN VS VS sg13_lv_nmos w=1u l=0.13u ng=1
XP2 OUT m VP VP sg13_lv_pmos w=8u l=0.13u ng=4
XN2 OUT m VS VS sg13_lv_nmos w=4u l=0.13u ng=2
.ends
Vwl1 wl1s 0 PWL(0 0 5.5n 0 5.55n {vpp} 7.0n {vpp} 7.05n 0)
XW1 wl1s WL1 vppb 0 benchwl
Vwl0 wl0s 0 PWL(0 0 15.5n 0 15.55n {vpp} 17.0n {vpp} 17.05n 0 25.5n 0 25.55n {vpp} 27.0n {vpp} 27.05n 0)
XW0 wl0s WL0 vppb 0 benchwl
CW0 WL0 0 54.6f
CW1 WL1 0 54.6f
* --- the block under test
XRS WA VDHX VSLX VDD VDH VSL VPP 0 rk_railsw
XWD D A3 WEN BLT BLB VDW VDD 0 rk_wdrv
* the shared write header (one per macro) on the pull-ups' supply VDW
XHD WEN VDW VDD VPP 0 rk_wdhdr
* precharge stand-in: BLT/BLB held at VHALF through 20 kohm (a write overrides it)
RPT BLT VHALF 20k
RPB BLB VHALF 20k
CBT BLT 0 12f
CBB BLB 0 12f
XC0 BLT WL0 VDHX VSLX 0 rk_cell5t
XC1 BLT WL1 VDHX VSLX 0 rk_cell5t
XC2 BLT 0 VDHX VSLX 0 rk_cell5t
XC3 BLT 0 VDHX VSLX 0 rk_cell5t
XC4 BLT 0 VDHX VSLX 0 rk_cell5t
XC5 BLT 0 VDHX VSLX 0 rk_cell5t
XC6 BLT 0 VDHX VSLX 0 rk_cell5t
XC7 BLT 0 VDHX VSLX 0 rk_cell5t
CRH VDHX 0 0.38p
CRL VSLX 0 0.38p
.option method=gear reltol=1e-4
.tran 20p 32n 0 200p
.save v(WL0) v(WL1) v(WA) v(VDHX) v(VSLX) v(xc0.n1) v(xc0.n2) v(xc1.n1) v(xc2.n1) v(VDD) v(VDH) v(VSL) v(VPP)
.control
run
let vdd_ = v(vdd)[length(v(vdd))-1]
let vdh_ = v(vdh)[length(v(vdh))-1]
let vsl_ = v(vsl)[length(v(vsl))-1]
let hi90 = vsl_ + 0.9*(vdh_ - vsl_)
let lo90 = vsl_ + 0.1*(vdh_ - vsl_)
let mid = vsl_ + vdd_/2
let wlh = 0.6
let wah = vdd_/2
let hs = vdd_ + 0.03
let hr = vdh_ - 0.03
meas tran n1_row1_after_w1 find v(xc1.n1) at=14n
* write 1 to row 0 (cycle 2)
meas tran twl_w1 when v(wl0)=wlh rise=1 from=15n to=20n
meas tran twlf_w1 when v(wl0)=wlh fall=1 from=15n to=20n
meas tran twa_w1 when v(wa)=wah rise=1 from=14n to=20n
meas tran twaf_w1 when v(wa)=wah fall=1 from=15n to=20n
meas tran tdhs_w1 when v(vdhx)=hs fall=1 from=14n to=20n
meas tran tdhr_w1 when v(vdhx)=hr rise=1 from=16n to=24n
meas tran tn_w1 when v(xc0.n1)=hi90 rise=1 from=15n to=24n
meas tran tfl_w1 when v(xc0.n2)=mid fall=1 from=15n to=24n
meas tran row1_min min v(xc1.n1) from=14n to=24n
meas tran row2_max max v(xc2.n1) from=14n to=24n
* write 0 to row 0 (cycle 3)
meas tran twl_w0 when v(wl0)=wlh rise=1 from=25n to=30n
meas tran twlf_w0 when v(wl0)=wlh fall=1 from=25n to=30n
meas tran tn_w0 when v(xc0.n1)=lo90 fall=1 from=25n to=32n
meas tran tfl_w0 when v(xc0.n2)=mid rise=1 from=25n to=32n
meas tran row1_min_w0 min v(xc1.n1) from=25n to=32n
meas tran row2_max_w0 max v(xc2.n1) from=25n to=32n
meas tran n1_row0_end find v(xc0.n1) at=32n
let t90_w1_ns = (tn_w1 - twl_w1)*1e9
let flip_w1_ns = (tfl_w1 - twl_w1)*1e9
let wl_pulse_ns = (twlf_w1 - twl_w1)*1e9
let shift_w1_ns = (tdhs_w1 - twa_w1)*1e9
let ret_w1_ns = (tdhr_w1 - twaf_w1)*1e9
let wa_after_wl_ns = (twa_w1 - twl_w1)*1e9
let waf_after_wl_ns = (twaf_w1 - twl_w1)*1e9
let t90_w0_ns = (tn_w0 - twl_w0)*1e9
let flip_w0_ns = (tfl_w0 - twl_w0)*1e9
echo "t90_w1_ns = $&t90_w1_ns"
echo "flip_w1_ns = $&flip_w1_ns"
echo "wl_pulse_ns = $&wl_pulse_ns"
echo "wa_rise_after_wl_ns = $&wa_after_wl_ns"
echo "wa_fall_after_wl_ns = $&waf_after_wl_ns"
echo "vdhx_shift_ns = $&shift_w1_ns"
echo "vdhx_return_ns = $&ret_w1_ns"
echo "t90_w0_ns = $&t90_w0_ns"
echo "flip_w0_ns = $&flip_w0_ns"
.endc
.end
