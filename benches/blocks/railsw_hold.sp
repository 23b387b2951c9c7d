railsw_hold: hold (idle) currents of one rk_railsw and one rk_wdrv at WA = 0, WEN = 0
* Run at ff 0.85 V 85 C. Each supply port of each block has its own source ramped from 0 V, so
* each share is printed; inputs from PWL sources through kit buffers on a bench supply (vddb).
* Averages over the last 10 ns of a 40 ns transient (no .op). Inputs constant from t = 0.
* Rails loaded with 0.4 pF each and no cells: the figures are the switch's own.
* rk_wdrv's lines go to VHALF through 0 V sources so the current it draws from them is printed.
.param dval=0 aval=0
VDDs vdds 0 PWL(0 0 1n {vdd})
VDHs vdhs 0 PWL(0 0 1n {vdd+dvdh})
VSLs vsls 0 PWL(0 0 1n {vsl})
VPPs vpps 0 PWL(0 0 1n {vpp})
VDDW vddw 0 PWL(0 0 1n {vdd})
VHLs vhl 0 PWL(0 0 1n {vdd/2})
VBs vddb 0 PWL(0 0 1n {vdd})
Vwa was 0 0
Xbwa WA was vddb 0 sg13g2_buf_1
XRS WA VDHX VSLX vdds vdhs vsls vpps 0 rk_railsw
CRH VDHX 0 0.4p
CRL VSLX 0 0.4p
VD ds 0 PWL(0 0 1n {dval*vdd})
XBD D ds vddb 0 sg13g2_buf_1
VA3 a3s 0 PWL(0 0 1n {aval*vdd})
XBA A3 a3s vddb 0 sg13g2_buf_1
Vwen wens 0 0
XBW WEN wens vddb 0 sg13g2_buf_1
XWD D A3 WEN bltw blbw vddw vddw 0 rk_wdrv
VLT vhl bltw 0
VLB vhl blbw 0
.option method=gear reltol=1e-4
.tran 100p 40n 0 1n
.save i(VDDs) i(VDHs) i(VSLs) i(VPPs) i(VDDW) i(VLT) i(VLB) v(VDHX) v(VSLX)
.control
run
rusage all
meas tran i_rs_vdd avg i(VDDs) from=30n to=40n
meas tran i_rs_vdh avg i(VDHs) from=30n to=40n
meas tran i_rs_vsl avg i(VSLs) from=30n to=40n
meas tran i_rs_vpp avg i(VPPs) from=30n to=40n
meas tran i_wd_vdd avg i(VDDW) from=30n to=40n
meas tran i_wd_blt avg i(VLT) from=30n to=40n
meas tran i_wd_blb avg i(VLB) from=30n to=40n
meas tran vdhx_end find v(VDHX) at=40n
meas tran vslx_end find v(VSLX) at=40n
.endc
.end
