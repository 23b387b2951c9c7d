col_hold: hold (idle) currents of one column's periphery at the clock-stopped state, from a transient
* Idle: PRE = ISO = VPP, SAE = 0, WEN = 0, OLE = 0; D and A3 held by kit buffers on a bench supply.
* Each block has its own supply sources so each block's share is printed; bench buffers on VDDB.
* The write header rk_wdhdr (one per sixteen columns) is here with its own VDD and VPP sources (VDDH,
* VPPH): a column's share is a sixteenth of them; VDW is printed.
* Averages over the last 10 ns of a 40 ns transient (no .op: a failed op would hide a latch state).
* D and A3 are constant from t = 0: floating stack nodes settle through nA leakage in microseconds, so
* an input edge inside the run would add their charging current to the figures.
* Run at ff 0.85 V 85 C, for D/A3 = 0/0, 1/0, 0/1, 1/1 and Q = 0 and 1 (edit dval, aval, qval).
* rk_wdrv's lines reach it through 0 V sources (VLT, VLB), so the current it draws from the lines
* (fed by VHALF through rk_preq) is printed beside its VDD current. Q starts at qval by .ic (the
* point here is the hold current of a stored Q; the keeper then holds it for 40 ns).
.param dval=0 aval=0 qval=1
.option method=gear reltol=1e-3 klu
VDDW vddw 0 {vdd}
VDDO vddo 0 {vdd}
VDDH vddh 0 {vdd}
VPPH vpph 0 {vpp}
VPPA vppa 0 {vpp}
VPPD vppd 0 {vpp}
VHQ vhq 0 {vdd/2}
VHD vhd 0 {vdd/2}
VDDB vddb 0 {vdd}
VPPB vppb 0 {vpp}
XPQ blt blb pre vhq 0 rk_preq
XSA blt blb iso sat sab spl snl vppa 0 rk_sa
XSD sae spl snl vppd vhd 0 rk_sad
XWD d a3 wen bltw blbw vdw vddw 0 rk_wdrv
* the write header (one per sixteen columns) on its own supplies
XHD wen vdw vddh vpph 0 rk_wdhdr
VLT blt bltw 0
VLB blb blbw 0
XDO sat sab a3 ole q vddo 0 rk_dout
CBLT blt 0 12f
CBLB blb 0 12f
CSAT sat 0 3f
CSAB sab 0 3f
XQL ql q vddb 0 sg13g2_buf_1
CQ q 0 10f
* controls from bench supplies: PRE/ISO at VPP through 2 kOhm, SAE low through 2 kOhm
RPRE vppb pre 2k
RISO vppb iso 2k
RSAE sae 0 2k
VD ds 0 {dval*vdd}
XBD d ds vddb 0 sg13g2_buf_1
VA3 a3s 0 {aval*vdd}
XBA3 a3 a3s vddb 0 sg13g2_buf_1
VWEN wens 0 0
XBWEN wen wens vddb 0 sg13g2_buf_1
VOLE oles 0 0
XBOLE ole oles vddb 0 sg13g2_buf_1
.ic v(q)={qval*vdd}
.tran 20p 40n
.control
run
rusage all
meas tran i_wdrv_vdd avg i(VDDW) from=30n to=40n
meas tran i_wdrv_blt avg i(VLT) from=30n to=40n
meas tran i_wdrv_blb avg i(VLB) from=30n to=40n
meas tran i_hdr_vdd avg i(VDDH) from=30n to=40n
meas tran i_hdr_vpp avg i(VPPH) from=30n to=40n
meas tran vdw_hold find v(vdw) at=40n
meas tran i_dout_vdd avg i(VDDO) from=30n to=40n
meas tran i_sa_vpp avg i(VPPA) from=30n to=40n
meas tran i_sad_vpp avg i(VPPD) from=30n to=40n
meas tran i_preq_vhalf avg i(VHQ) from=30n to=40n
meas tran i_sad_vhalf avg i(VHD) from=30n to=40n
meas tran q_state find v(q) at=40n
meas tran blt_hold find v(blt) at=40n
.endc
.end
