col_write: column write into a real 5T cell, four D/A3 cases side by side, then precharge settle
* The first version of this deck was typed by a short script; it was rewritten since, and the deck itself is the source (no generator is kept).
* Four copies of one column (suffixes d1a0 d0a0 d1a1 d0a1 = D and A3), each: rk_preq, rk_sa, rk_sad
* (SAE = 0), rk_wdrv, one rk_cell5t on BLT (word line WLT) and one on BLB (word line WLB), bit lines 12 fF
* plus the cell. The selected cell (BLT's if A3 = 0, BLB's if A3 = 1) starts from the value opposite to
* D by .ic on its storage nodes (this bench's point is the write, so a forced start is fine); the
* reference line's cell starts from D and its word line stays low.
* PRE, ISO: VPP-level PWL through 2 kOhm, fall at 1.5 ns, rise at 4.4 ns. D, A3: constant per copy
* through kit buffers on the bench supply. WEN through one kit buffer per copy (a column's share of
* the controller's WEN tree) (PWL 1.8-1.85 ns up, 3.8-3.85 ns
* down; 50 % at about 2.0-2.2 ns and 4.0-4.2 ns by corner: a 2 ns pulse). The selected word line: PWL
* to VPP through 2 kOhm, 2.30-2.35 ns up (0.15-0.3 ns after WEN) and 3.85-3.90 ns down (before WEN).
* Prints: WEN 50 % times (rise, fall); per case the time the driven high line reaches VDD - 30 mV and
* the driven low line 30 mV (windows up to WEN's fall; a missing line means not reached); both line
* levels at 3.84 ns (end of the word-line pulse) and 3.98 ns (end of the WEN pulse); tflip, the time the
* written cell's N2 crosses VSL + VDD/2 (missing: no flip during the pulse); the written cell's N1 at
* 6.5 ns (flipped if on D's side of VSL + VDD/2); the lines' times back within 5 mV of VHALF after PRE.
.option method=gear reltol=1e-4
* block supplies
VDD vdd 0 {vdd}
VDH vdh 0 {vdd+dvdh}
VSL vsl 0 {vsl}
VPP vpp 0 {vpp}
VHALF vhalf 0 {vdd/2}
* bench supplies
VDDB vddb 0 {vdd}
VPPB vppb 0 {vpp}
* controls shared by the four copies
VPRE pres 0 PWL(0n {vpp} 1.5n {vpp} 1.6n 0 4.4n 0 4.5n {vpp})
RPRE pres pre 2k
VISO isos 0 PWL(0n {vpp} 1.5n {vpp} 1.6n 0 4.4n 0 4.5n {vpp})
RISO isos iso 2k
VSAE sae 0 0
VWEN wens 0 PWL(0n 0 1.8n 0 1.85n {vdd} 3.8n {vdd} 3.85n 0)
VWLS wlsel 0 PWL(0n 0 2.3n 0 2.35n {vpp} 3.85n {vpp} 3.9n 0)
VHI hi 0 {vdd}
* --- case d1a0: D=1 A3=0
XBD_d1a0 d_d1a0 hi vddb 0 sg13g2_buf_1
XBA_d1a0 a3_d1a0 0 vddb 0 sg13g2_buf_1
XPQ_d1a0 blt_d1a0 blb_d1a0 pre vhalf 0 rk_preq
XSA_d1a0 blt_d1a0 blb_d1a0 iso sat_d1a0 sab_d1a0 spl_d1a0 snl_d1a0 vpp 0 rk_sa
XSD_d1a0 sae spl_d1a0 snl_d1a0 vpp vhalf 0 rk_sad
XBW_d1a0 wen_d1a0 wens vddb 0 sg13g2_buf_1
XWD_d1a0 d_d1a0 a3_d1a0 wen_d1a0 blt_d1a0 blb_d1a0 vdd 0 rk_wdrv
CBLT_d1a0 blt_d1a0 0 12f
CBLB_d1a0 blb_d1a0 0 12f
CSAT_d1a0 sat_d1a0 0 3f
CSAB_d1a0 sab_d1a0 0 3f
RWLT_d1a0 wlsel wlt_d1a0 2k
RWLB_d1a0 0 wlb_d1a0 2k
XCT_d1a0 blt_d1a0 wlt_d1a0 vdh vsl 0 rk_cell5t
XCB_d1a0 blb_d1a0 wlb_d1a0 vdh vsl 0 rk_cell5t
* --- case d0a0: D=0 A3=0
XBD_d0a0 d_d0a0 0 vddb 0 sg13g2_buf_1
XBA_d0a0 a3_d0a0 0 vddb 0 sg13g2_buf_1
XPQ_d0a0 blt_d0a0 blb_d0a0 pre vhalf 0 rk_preq
XSA_d0a0 blt_d0a0 blb_d0a0 iso sat_d0a0 sab_d0a0 spl_d0a0 snl_d0a0 vpp 0 rk_sa
XSD_d0a0 sae spl_d0a0 snl_d0a0 vpp vhalf 0 rk_sad
XBW_d0a0 wen_d0a0 wens vddb 0 sg13g2_buf_1
XWD_d0a0 d_d0a0 a3_d0a0 wen_d0a0 blt_d0a0 blb_d0a0 vdd 0 rk_wdrv
CBLT_d0a0 blt_d0a0 0 12f
CBLB_d0a0 blb_d0a0 0 12f
CSAT_d0a0 sat_d0a0 0 3f
CSAB_d0a0 sab_d0a0 0 3f
RWLT_d0a0 wlsel wlt_d0a0 2k
RWLB_d0a0 0 wlb_d0a0 2k
XCT_d0a0 blt_d0a0 wlt_d0a0 vdh vsl 0 rk_cell5t
XCB_d0a0 blb_d0a0 wlb_d0a0 vdh vsl 0 rk_cell5t
* --- case d1a1: D=1 A3=1
XBD_d1a1 d_d1a1 hi vddb 0 sg13g2_buf_1
XBA_d1a1 a3_d1a1 hi vddb 0 sg13g2_buf_1
XPQ_d1a1 blt_d1a1 blb_d1a1 pre vhalf 0 rk_preq
XSA_d1a1 blt_d1a1 blb_d1a1 iso sat_d1a1 sab_d1a1 spl_d1a1 snl_d1a1 vpp 0 rk_sa
XSD_d1a1 sae spl_d1a1 snl_d1a1 vpp vhalf 0 rk_sad
XBW_d1a1 wen_d1a1 wens vddb 0 sg13g2_buf_1
XWD_d1a1 d_d1a1 a3_d1a1 wen_d1a1 blt_d1a1 blb_d1a1 vdd 0 rk_wdrv
CBLT_d1a1 blt_d1a1 0 12f
CBLB_d1a1 blb_d1a1 0 12f
CSAT_d1a1 sat_d1a1 0 3f
CSAB_d1a1 sab_d1a1 0 3f
RWLT_d1a1 0 wlt_d1a1 2k
RWLB_d1a1 wlsel wlb_d1a1 2k
XCT_d1a1 blt_d1a1 wlt_d1a1 vdh vsl 0 rk_cell5t
XCB_d1a1 blb_d1a1 wlb_d1a1 vdh vsl 0 rk_cell5t
* --- case d0a1: D=0 A3=1
XBD_d0a1 d_d0a1 0 vddb 0 sg13g2_buf_1
XBA_d0a1 a3_d0a1 hi vddb 0 sg13g2_buf_1
XPQ_d0a1 blt_d0a1 blb_d0a1 pre vhalf 0 rk_preq
XSA_d0a1 blt_d0a1 blb_d0a1 iso sat_d0a1 sab_d0a1 spl_d0a1 snl_d0a1 vpp 0 rk_sa
XSD_d0a1 sae spl_d0a1 snl_d0a1 vpp vhalf 0 rk_sad
XBW_d0a1 wen_d0a1 wens vddb 0 sg13g2_buf_1
XWD_d0a1 d_d0a1 a3_d0a1 wen_d0a1 blt_d0a1 blb_d0a1 vdd 0 rk_wdrv
CBLT_d0a1 blt_d0a1 0 12f
CBLB_d0a1 blb_d0a1 0 12f
CSAT_d0a1 sat_d0a1 0 3f
CSAB_d0a1 sab_d0a1 0 3f
RWLT_d0a1 0 wlt_d0a1 2k
RWLB_d0a1 wlsel wlb_d0a1 2k
XCT_d0a1 blt_d0a1 wlt_d0a1 vdh vsl 0 rk_cell5t
XCB_d0a1 blb_d0a1 wlb_d0a1 vdh vsl 0 rk_cell5t
.ic v(xct_d1a0.n1)={vsl} v(xct_d1a0.n2)={vdd+dvdh} v(xcb_d1a0.n1)={vdd+dvdh} v(xcb_d1a0.n2)={vsl} v(xct_d0a0.n1)={vdd+dvdh} v(xct_d0a0.n2)={vsl} v(xcb_d0a0.n1)={vsl} v(xcb_d0a0.n2)={vdd+dvdh}
.ic v(xcb_d1a1.n1)={vsl} v(xcb_d1a1.n2)={vdd+dvdh} v(xct_d1a1.n1)={vdd+dvdh} v(xct_d1a1.n2)={vsl} v(xcb_d0a1.n1)={vdd+dvdh} v(xcb_d0a1.n2)={vsl} v(xct_d0a1.n1)={vsl} v(xct_d0a1.n2)={vdd+dvdh}
.tran 5p 7n
.control
save wen_d1a0 pre vdd vpp blt_d1a0 blb_d1a0 blt_d0a0 blb_d0a0 blt_d1a1 blb_d1a1 blt_d0a1 blb_d0a1 xct_d1a0.n1 xct_d0a0.n1 xcb_d1a1.n1 xcb_d0a1.n1 xct_d1a0.n2 xct_d0a0.n2 xcb_d1a1.n2 xcb_d0a1.n2
run
let vh = v(vdd)[0]/2
let pvh = v(vpp)[0]/2
let vtop = v(vdd)[0]-0.03
let vbot = 0.03
let vhp = v(vdd)[0]/2+0.005
let vhm = v(vdd)[0]/2-0.005
meas tran twen when v(wen_d1a0)=vh rise=1 from=1.8n to=2.6n
meas tran twenf when v(wen_d1a0)=vh fall=1 from=3.8n to=4.6n
let vtrip = v(vdd)[0]/2+0.2
meas tran tpre when v(pre)=pvh rise=1 from=4.3n to=5n
* d1a0: BLT = D xor A3 = 1; high line blt_d1a0, low line blb_d1a0
meas tran thi_d1a0 when v(blt_d1a0)=vtop rise=1 from=2n to=3.98n
meas tran tlo_d1a0 when v(blb_d1a0)=vbot fall=1 from=2n to=3.98n
meas tran vhiwl_d1a0 find v(blt_d1a0) at=3.84n
meas tran vlowl_d1a0 find v(blb_d1a0) at=3.84n
meas tran vhi_d1a0 find v(blt_d1a0) at=3.98n
meas tran vlo_d1a0 find v(blb_d1a0) at=3.98n
meas tran n1_d1a0 find v(xct_d1a0.n1) at=6.5n
meas tran tflip_d1a0 when v(xct_d1a0.n2)=vtrip fall=1 from=2.3n to=3.98n
meas tran tshi_d1a0 when v(blt_d1a0)=vhp fall=1 from=4.3n to=7n
meas tran tslo_d1a0 when v(blb_d1a0)=vhm rise=1 from=4.3n to=7n
meas tran blt15_d1a0 find v(blt_d1a0) at=6.5n
meas tran blb15_d1a0 find v(blb_d1a0) at=6.5n
* d0a0: BLT = D xor A3 = 0; high line blb_d0a0, low line blt_d0a0
meas tran thi_d0a0 when v(blb_d0a0)=vtop rise=1 from=2n to=3.98n
meas tran tlo_d0a0 when v(blt_d0a0)=vbot fall=1 from=2n to=3.98n
meas tran vhiwl_d0a0 find v(blb_d0a0) at=3.84n
meas tran vlowl_d0a0 find v(blt_d0a0) at=3.84n
meas tran vhi_d0a0 find v(blb_d0a0) at=3.98n
meas tran vlo_d0a0 find v(blt_d0a0) at=3.98n
meas tran n1_d0a0 find v(xct_d0a0.n1) at=6.5n
meas tran tflip_d0a0 when v(xct_d0a0.n2)=vtrip rise=1 from=2.3n to=3.98n
meas tran tshi_d0a0 when v(blb_d0a0)=vhp fall=1 from=4.3n to=7n
meas tran tslo_d0a0 when v(blt_d0a0)=vhm rise=1 from=4.3n to=7n
meas tran blt15_d0a0 find v(blt_d0a0) at=6.5n
meas tran blb15_d0a0 find v(blb_d0a0) at=6.5n
* d1a1: BLT = D xor A3 = 0; high line blb_d1a1, low line blt_d1a1
meas tran thi_d1a1 when v(blb_d1a1)=vtop rise=1 from=2n to=3.98n
meas tran tlo_d1a1 when v(blt_d1a1)=vbot fall=1 from=2n to=3.98n
meas tran vhiwl_d1a1 find v(blb_d1a1) at=3.84n
meas tran vlowl_d1a1 find v(blt_d1a1) at=3.84n
meas tran vhi_d1a1 find v(blb_d1a1) at=3.98n
meas tran vlo_d1a1 find v(blt_d1a1) at=3.98n
meas tran n1_d1a1 find v(xcb_d1a1.n1) at=6.5n
meas tran tflip_d1a1 when v(xcb_d1a1.n2)=vtrip fall=1 from=2.3n to=3.98n
meas tran tshi_d1a1 when v(blb_d1a1)=vhp fall=1 from=4.3n to=7n
meas tran tslo_d1a1 when v(blt_d1a1)=vhm rise=1 from=4.3n to=7n
meas tran blt15_d1a1 find v(blt_d1a1) at=6.5n
meas tran blb15_d1a1 find v(blb_d1a1) at=6.5n
* d0a1: BLT = D xor A3 = 1; high line blt_d0a1, low line blb_d0a1
meas tran thi_d0a1 when v(blt_d0a1)=vtop rise=1 from=2n to=3.98n
meas tran tlo_d0a1 when v(blb_d0a1)=vbot fall=1 from=2n to=3.98n
meas tran vhiwl_d0a1 find v(blt_d0a1) at=3.84n
meas tran vlowl_d0a1 find v(blb_d0a1) at=3.84n
meas tran vhi_d0a1 find v(blt_d0a1) at=3.98n
meas tran vlo_d0a1 find v(blb_d0a1) at=3.98n
meas tran n1_d0a1 find v(xcb_d0a1.n1) at=6.5n
meas tran tflip_d0a1 when v(xcb_d0a1.n2)=vtrip rise=1 from=2.3n to=3.98n
meas tran tshi_d0a1 when v(blt_d0a1)=vhp fall=1 from=4.3n to=7n
meas tran tslo_d0a1 when v(blb_d0a1)=vhm rise=1 from=4.3n to=7n
meas tran blt15_d0a1 find v(blt_d0a1) at=6.5n
meas tran blb15_d0a1 find v(blb_d0a1) at=6.5n
.endc
.end
