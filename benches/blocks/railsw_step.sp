railsw_step: rk_railsw shifting and returning one half's rails with the full rail load
* Supplies ramp from 0 V (defined power-up), 0.5 ohm and 100 pF each as in the column benches.
* WA from a PWL source through kit buffers on a bench supply (vddb); every time is from WA's 50 %.
* Rail load: 8 real rk_cell5t (word lines at 0, bit lines at VDD/2; they power up storing 0)
* plus 0.38 pF on each rail for the other 120 cells of the half, their n-well and the rail wire
* (the architecture's estimate of about 0.4 pF a rail).
* Prints: shift times (VDHX within 30 mV of VDD, VSLX within 30 mV of VSS) and return times
* (VDHX within 30 mV of VDH, VSLX within 30 mV of VSL), and two cells' N1 after the pulse.
* Cells holding a 1 through the shift: benches/blocks/wa_write.sp.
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
Vwa was 0 PWL(0 0 5n 0 5.05n {vdd} 6.2n {vdd} 6.25n 0)
Xbwa wa1 was vddb 0 sg13g2_buf_1
* the controller's WA line driver stands in as a kit buffer of strength 8 (WA input about 55 fF)
Xbwa8 WA wa1 vddb 0 sg13g2_buf_8
XRS WA VDHX VSLX VDD VDH VSL VPP 0 rk_railsw
XC0 VHALF 0 VDHX VSLX 0 rk_cell5t
XC1 VHALF 0 VDHX VSLX 0 rk_cell5t
XC2 VHALF 0 VDHX VSLX 0 rk_cell5t
XC3 VHALF 0 VDHX VSLX 0 rk_cell5t
XC4 VHALF 0 VDHX VSLX 0 rk_cell5t
XC5 VHALF 0 VDHX VSLX 0 rk_cell5t
XC6 VHALF 0 VDHX VSLX 0 rk_cell5t
XC7 VHALF 0 VDHX VSLX 0 rk_cell5t
CRH VDHX 0 0.38p
CRL VSLX 0 0.38p
.option method=gear reltol=1e-4
.tran 10p 10n 0 20p
.save v(WA) v(VDHX) v(VSLX) v(VDD) v(VDH) v(VSL) v(xc0.n1) v(xc4.n1) v(xrs.gd) v(xrs.gh)
.control
run
rusage all
let vdd_ = v(vdd)[length(v(vdd))-1]
let vdh_ = v(vdh)[length(v(vdh))-1]
let vsl_ = v(vsl)[length(v(vsl))-1]
let wah = vdd_/2
let hs = vdd_ + 0.03
let ls = 0.03
let hr = vdh_ - 0.03
let lr = vsl_ - 0.03
meas tran twar when v(wa)=wah rise=1 from=4n to=6n
meas tran twaf when v(wa)=wah fall=1 from=6n to=8n
meas tran tdhs when v(vdhx)=hs fall=1 from=4n to=7.1n
meas tran tsls when v(vslx)=ls fall=1 from=4n to=7.1n
meas tran tdhr when v(vdhx)=hr rise=1 from=6.4n to=10n
meas tran tslr when v(vslx)=lr rise=1 from=6.4n to=10n
let shift_vdh_ns = (tdhs - twar)*1e9
let shift_vsl_ns = (tsls - twar)*1e9
let ret_vdh_ns = (tdhr - twaf)*1e9
let ret_vsl_ns = (tslr - twaf)*1e9
echo "shift_vdh_ns = $&shift_vdh_ns"
echo "shift_vsl_ns = $&shift_vsl_ns"
echo "ret_vdh_ns = $&ret_vdh_ns"
echo "ret_vsl_ns = $&ret_vsl_ns"
* diagnostics: the switch gates' 50 % times after WA (may fail; nothing computed on them)
meas tran tgdf when v(xrs.gd)=0.6 fall=1 from=5n to=6.5n
meas tran tghr when v(xrs.gh)=0.6 rise=1 from=5n to=6.5n
meas tran tgdr when v(xrs.gd)=0.6 rise=1 from=6.4n to=10n
meas tran tghf when v(xrs.gh)=0.6 fall=1 from=6.4n to=10n
meas tran vdhx_min min v(vdhx) from=5n to=6.5n
meas tran vslx_min min v(vslx) from=5n to=6.5n
meas tran vdhx_max max v(vdhx) from=5n to=10n
meas tran n1_c0_end find v(xc0.n1) at=10n
meas tran n1_c4_end find v(xc4.n1) at=10n
.endc
.end
