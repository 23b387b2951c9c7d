rk_replica tracking: word line to sense enable and the bit-line split at SE, one column, no controller
* One column as in rk_slice1: rk_rowdec, rk_replica, 8 + 8 rk_cell5t on BLT/BLB with the slice's
* estimated loads (each word line 54.6 fF for the other fifteen access gates and its Metal1, each bit
* line 4 fF of Metal2, RWL 9.6 fF), and the column periphery of rk_slice1 (WEN = 0: rk_wdrv idle).
* No controller: PRE, ISO, SAE (VPP level) come from PWL sources through sg13g2_buf_1 on a 1.2 V bench
* supply; WLEN, AL0..AL3, TSE, OLE, CLK, D (VDD level) through sg13g2_buf_1 on a VDD bench supply.
* The cells are set for the bench only (.ic on N1 and N2 below), not written: row 0 holds 1 and the
* other top rows 0 (their leakage pulls BLT against a read of 1); row 8 holds 0 and the other bottom
* rows 1 (their leakage lifts BLB against a read of 0).
* Four reads, one every 14 ns: read 1 (row 0, A3 = 0), read 0 (row 8, A3 = 1), then the same two
* with TSE = 1 (TSE back to 0 at 60 ns, before the idle window). Each: PRE falls at T, WLEN rises at T + 0.8 ns, WLEN and ISO fall at T + 8 ns (well
* after SE, so the split at SE is that of a word line still up), SAE at T + 8.3 ns, OLE pulse
* T + 9.3-10 ns, PRE and ISO rise and SAE falls at T + 11 ns. SE must fire in every read (DR1).
* Printed per read (suffix r1, r0, r1t, r0t):
*   wlse   selected WL 50% of VPP rising to SE 50% of VDD rising (ns)
*   split  |BLT - BLB| at that SE point, signed so that a correct read is positive (mV)
*   t140   WL 50% to the split first reaching 140 mV (ns): the time the cell needs for the
*          nominal target, to compare with wlse
*   blt0, blb0  both lines just before the word line rises (WL at 5% of VPP), for R15 (V)
*   q      Q after the read's OLE pulse (V)
* idle_vdd_na, idle_vdh_na: rk_replica's VDD and VDH currents averaged over 70-80 ns (idle, PRE
* high since 57 ns), each from its own source; hold_vdd_na the VDD current before the first
* access (1-3.5 ns, the state reached from the operating point).
.option method=gear reltol=1e-3 klu
* --- block supplies: 0.5 ohm and 100 pF each ---
VDDs  vdd_s  0 {vdd}
VDHs  vdh_s  0 {vdd+dvdh}
VSLs  vsl_s  0 {vsl}
VPPs  vpp_s  0 {vpp}
VHLs  vhl_s  0 {vdd/2}
RDD  vdd_s VDD   0.5
RDH  vdh_s VDH   0.5
RSL  vsl_s VSL   0.5
RPP  vpp_s VPP   0.5
RHL  vhl_s VHALF 0.5
CDD  VDD   0 100p
CDH  VDH   0 100p
CSL  VSL   0 100p
CPP  VPP   0 100p
CHL  VHALF 0 100p
* the replica's VDD and VDH on their own sources, for its idle currents
VRDD VDDR 0 {vdd}
VRDH VDHR 0 {vdd+dvdh}
* --- bench supplies of the input buffers (not counted) ---
VBD vddb 0 {vdd}
VBP vppb 0 {vpp}
* --- VPP-level controls: PWL through sg13g2_buf_1 on the 1.2 V bench supply ---
VPRE pre_s 0 PWL(0 {vpp} 4n {vpp} 4.05n 0 15n 0 15.05n {vpp} 18n {vpp} 18.05n 0 29n 0 29.05n {vpp} 32n {vpp} 32.05n 0 43n 0 43.05n {vpp} 46n {vpp} 46.05n 0 57n 0 57.05n {vpp})
XBPRE PRE pre_s vppb 0 sg13g2_buf_1
VISO iso_s 0 PWL(0 {vpp} 12n {vpp} 12.05n 0 15n 0 15.05n {vpp} 26n {vpp} 26.05n 0 29n 0 29.05n {vpp} 40n {vpp} 40.05n 0 43n 0 43.05n {vpp} 54n {vpp} 54.05n 0 57n 0 57.05n {vpp})
XBISO ISO iso_s vppb 0 sg13g2_buf_1
VSAE sae_s 0 PWL(0 0 12.3n 0 12.35n {vpp} 15n {vpp} 15.05n 0 26.3n 0 26.35n {vpp} 29n {vpp} 29.05n 0 40.3n 0 40.35n {vpp} 43n {vpp} 43.05n 0 54.3n 0 54.35n {vpp} 57n {vpp} 57.05n 0)
XBSAE SAE sae_s vppb 0 sg13g2_buf_1
* --- VDD-level inputs: PWL through sg13g2_buf_1 on the VDD bench supply ---
VWLEN wlen_s 0 PWL(0 0 4.8n 0 4.85n {vdd} 12n {vdd} 12.05n 0 18.8n 0 18.85n {vdd} 26n {vdd} 26.05n 0 32.8n 0 32.85n {vdd} 40n {vdd} 40.05n 0 46.8n 0 46.85n {vdd} 54n {vdd} 54.05n 0)
XBWLEN WLEN wlen_s vddb 0 sg13g2_buf_1
VAL3 al3_s 0 PWL(0 0 16n 0 16.05n {vdd} 30n {vdd} 30.05n 0 44n 0 44.05n {vdd})
XBAL3 AL3 al3_s vddb 0 sg13g2_buf_1
VAL0 al0_s 0 0
XBAL0 AL0 al0_s vddb 0 sg13g2_buf_1
XBAL1 AL1 al0_s vddb 0 sg13g2_buf_1
XBAL2 AL2 al0_s vddb 0 sg13g2_buf_1
VTSE tse_s 0 PWL(0 0 30n 0 30.05n {vdd} 60n {vdd} 60.05n 0)
XBTSE TSEL tse_s vddb 0 sg13g2_buf_1
VOLE ole_s 0 PWL(0 0 13.3n 0 13.35n {vdd} 14n {vdd} 14.05n 0 27.3n 0 27.35n {vdd} 28n {vdd} 28.05n 0 41.3n 0 41.35n {vdd} 42n {vdd} 42.05n 0 55.3n 0 55.35n {vdd} 56n {vdd} 56.05n 0)
XBOLE OLE ole_s vddb 0 sg13g2_buf_1
* CLK, D and WEN held low: the column's flip-flop and write driver stay idle
XBCLK CLK al0_s vddb 0 sg13g2_buf_1
XBD D al0_s vddb 0 sg13g2_buf_1
XBWEN WEN al0_s vddb 0 sg13g2_buf_1
* --- the column ---
Xdec AL0 AL1 AL2 AL3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD VPP 0 rk_rowdec
Xrep RWL TSEL PRE SE VDDR VDHR VSL VPP 0 rk_replica
Xc0 BLT WL0 VDH VSL 0 rk_cell5t
Xc1 BLT WL1 VDH VSL 0 rk_cell5t
Xc2 BLT WL2 VDH VSL 0 rk_cell5t
Xc3 BLT WL3 VDH VSL 0 rk_cell5t
Xc4 BLT WL4 VDH VSL 0 rk_cell5t
Xc5 BLT WL5 VDH VSL 0 rk_cell5t
Xc6 BLT WL6 VDH VSL 0 rk_cell5t
Xc7 BLT WL7 VDH VSL 0 rk_cell5t
Xc8 BLB WL8 VDH VSL 0 rk_cell5t
Xc9 BLB WL9 VDH VSL 0 rk_cell5t
Xc10 BLB WL10 VDH VSL 0 rk_cell5t
Xc11 BLB WL11 VDH VSL 0 rk_cell5t
Xc12 BLB WL12 VDH VSL 0 rk_cell5t
Xc13 BLB WL13 VDH VSL 0 rk_cell5t
Xc14 BLB WL14 VDH VSL 0 rk_cell5t
Xc15 BLB WL15 VDH VSL 0 rk_cell5t
* the column periphery as in rk_slice1 (WEN = 0: the write driver idle, its header off)
Xhdr CLK VDW VDD VPP 0 rk_wdhdr
Xdl D CLK DL VDD 0 rk_dlat
Xwd DL AL3 WEN BLT BLB VDW VDD 0 rk_wdrv
Xpq BLT BLB PRE VHALF 0 rk_preq
Xsa BLT BLB ISO SAT SAB SPL SNL VPP 0 rk_sa
Xsd SAE SPL SNL VPP VHALF 0 rk_sad
Xdo SAT SAB AL3 OLE Q VDD 0 rk_dout
* the slice's SA-node and SA-rail wire loads
Csat SAT 0 1.20f
Csab SAB 0 1.20f
Cspl SPL 0 0.80f
Csnl SNL 0 0.80f
* --- estimated loads, as in rk_slice1 ---
* each word line: 15 other access gates + Metal1 across 16 cell widths
Cwl0 WL0 0 54.60f
Cwl1 WL1 0 54.60f
Cwl2 WL2 0 54.60f
Cwl3 WL3 0 54.60f
Cwl4 WL4 0 54.60f
Cwl5 WL5 0 54.60f
Cwl6 WL6 0 54.60f
Cwl7 WL7 0 54.60f
Cwl8 WL8 0 54.60f
Cwl9 WL9 0 54.60f
Cwl10 WL10 0 54.60f
Cwl11 WL11 0 54.60f
Cwl12 WL12 0 54.60f
Cwl13 WL13 0 54.60f
Cwl14 WL14 0 54.60f
Cwl15 WL15 0 54.60f
* bit lines, Metal2 over 8 cell heights: 20 um at 0.2 fF/um
Cblt BLT 0 4.00f
Cblb BLB 0 4.00f
* replica word line, routed beside the word lines: 48 um at 0.2 fF/um
Crwl RWL 0 9.60f
* PRE, ISO, SAE across 16 column pitches, Metal3 (the other fifteen columns' gates not modelled)
Cpre PRE 0 9.60f
Ciso ISO 0 9.60f
Csae SAE 0 9.60f
* SE: the controller's SE latch input and about 50 um of wire
Cse SE 0 12f
* Q: a kit buffer input and 10 fF
XQL ql Q vddb 0 sg13g2_buf_1
Cq Q 0 10f
* --- bench-only initial state of the cells (not a write): N1 = VDH holds 1, N1 = VSL holds 0 ---
.ic v(xc0.n1)={vdd+dvdh} v(xc0.n2)={vsl}
.ic v(xc1.n1)={vsl} v(xc1.n2)={vdd+dvdh} v(xc2.n1)={vsl} v(xc2.n2)={vdd+dvdh}
.ic v(xc3.n1)={vsl} v(xc3.n2)={vdd+dvdh} v(xc4.n1)={vsl} v(xc4.n2)={vdd+dvdh}
.ic v(xc5.n1)={vsl} v(xc5.n2)={vdd+dvdh} v(xc6.n1)={vsl} v(xc6.n2)={vdd+dvdh}
.ic v(xc7.n1)={vsl} v(xc7.n2)={vdd+dvdh}
.ic v(xc8.n1)={vsl} v(xc8.n2)={vdd+dvdh}
.ic v(xc9.n1)={vdd+dvdh} v(xc9.n2)={vsl} v(xc10.n1)={vdd+dvdh} v(xc10.n2)={vsl}
.ic v(xc11.n1)={vdd+dvdh} v(xc11.n2)={vsl} v(xc12.n1)={vdd+dvdh} v(xc12.n2)={vsl}
.ic v(xc13.n1)={vdd+dvdh} v(xc13.n2)={vsl} v(xc14.n1)={vdd+dvdh} v(xc14.n2)={vsl}
.ic v(xc15.n1)={vdd+dvdh} v(xc15.n2)={vsl}
.tran 20p 80n 0 50p
.save v(VDD) v(VPP) v(WL0) v(WL8) v(RWL) v(SE) v(BLT) v(BLB) v(Q) v(PRE) v(xrep.dbl) i(VRDD) i(VRDH) v(xrep.s1) v(xrep.h) v(xc0.n1) v(xc8.n1)
.control
run
rusage all
let vh = v(VDD)[0]/2
let ph = v(VPP)[0]/2
let p5 = 0.05*v(VPP)[0]
let sp = v(BLT) - v(BLB)
* read 1: row 0 (BLT rises), BLB the reference
meas tran twl_r1 when v(WL0)=ph rise=1 from=4n to=18n
meas tran tb_r1 when v(WL0)=p5 rise=1 from=4n to=18n
meas tran tse_r1 when v(SE)=vh rise=1 from=4n to=18n
meas tran blt0_r1 find v(BLT) at=tb_r1
meas tran blb0_r1 find v(BLB) at=tb_r1
meas tran split_r1 find sp at=tse_r1
meas tran t14_r1 when sp=0.14 rise=1 from=twl_r1 to=18n
meas tran q_r1 find v(Q) at=17.5n
let wlse_r1 = (tse_r1 - twl_r1)*1e9
let t140_r1 = (t14_r1 - twl_r1)*1e9
let split_r1_mv = split_r1*1e3
print wlse_r1 split_r1_mv t140_r1
* read 0: row 8 (BLB falls), BLT the reference
meas tran twl_r0 when v(WL8)=ph rise=1 from=18n to=32n
meas tran tb_r0 when v(WL8)=p5 rise=1 from=18n to=32n
meas tran tse_r0 when v(SE)=vh rise=1 from=18n to=32n
meas tran blt0_r0 find v(BLT) at=tb_r0
meas tran blb0_r0 find v(BLB) at=tb_r0
meas tran split_r0 find sp at=tse_r0
meas tran t14_r0 when sp=0.14 rise=1 from=twl_r0 to=32n
meas tran q_r0 find v(Q) at=31.5n
let wlse_r0 = (tse_r0 - twl_r0)*1e9
let t140_r0 = (t14_r0 - twl_r0)*1e9
let split_r0_mv = split_r0*1e3
print wlse_r0 split_r0_mv t140_r0
* the same two reads with TSE = 1
meas tran twl_r1t when v(WL0)=ph rise=1 from=32n to=46n
meas tran tse_r1t when v(SE)=vh rise=1 from=32n to=46n
meas tran split_r1t find sp at=tse_r1t
meas tran q_r1t find v(Q) at=45.5n
let wlse_r1t = (tse_r1t - twl_r1t)*1e9
let split_r1t_mv = split_r1t*1e3
print wlse_r1t split_r1t_mv
meas tran twl_r0t when v(WL8)=ph rise=1 from=46n to=60n
meas tran tse_r0t when v(SE)=vh rise=1 from=46n to=60n
meas tran split_r0t find sp at=tse_r0t
meas tran q_r0t find v(Q) at=59.5n
let wlse_r0t = (tse_r0t - twl_r0t)*1e9
let split_r0t_mv = split_r0t*1e3
print wlse_r0t split_r0t_mv
let tse_step = 1 - wlse_r0t/wlse_r0
print tse_step
* idle current of the replica from VDD
meas tran irdd avg i(VRDD) from=70n to=80n
let idle_vdd_na = -irdd*1e9
meas tran irdh avg i(VRDH) from=70n to=80n
let idle_vdh_na = -irdh*1e9
print idle_vdd_na idle_vdh_na
* the same before the first access (1-3.5 ns, from the operating point, TSE = 0)
meas tran irdd0 avg i(VRDD) from=1n to=3.5n
let hold_vdd_na = -irdd0*1e9
print hold_vdd_na
.endc
.end
