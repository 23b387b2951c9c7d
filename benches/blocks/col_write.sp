col_write: column write into a real 5T cell, four D/A3 cases side by side, then precharge settle
* The first version of this deck was typed by a short script; it was rewritten since, and the deck itself is the source (no generator is kept).
* Four copies of one column (suffixes d1a0 d0a0 d1a1 d0a1 = D and A3), each: rk_preq, rk_sa, rk_sad
* (SAE = 0), rk_wdrv (pull-ups on VDW from one rk_wdhdr), one rk_cell5t on BLT (word line WLT) and
* one on BLB (word line WLB), bit lines 12 fF plus the cell. The selected cell (BLT's if A3 = 0, BLB's if A3 = 1) starts from the value opposite to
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
* 6.5 ns (flipped if on D's side of VSL + VDD/2); the lines' times back within 5 mV of VHALF after PRE;
* tflipl, the same crossing looked for up to 6.5 ns (a flip that completes after the word line fell).
* Sixteen columns share the header, as in the macro: beside the four measured copies, twelve load
* columns (suffix l0..l11: rk_wdrv, rk_preq, 12 fF lines and two cells) all write a 1 into a cell on
* BLT that starts at 0, the heaviest load on VDW (every pull-up fights a cell's Md). The header's WEN
* comes through its own kit buffer. Also printed: VDW's lowest level while the word line is up, and
* the header gate G's 50 % fall time.
.option method=gear reltol=1e-3 klu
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
* the shared write header (one per macro)
XBW_hdr wen_hdr wens vddb 0 sg13g2_buf_1
XHD wen_hdr vdw vdd vpp 0 rk_wdhdr
* bench wire of VDW across sixteen column pitches (Metal1, 48 um at 0.2 fF/um)
CVDW vdw 0 9.6f
* --- twelve load columns: D=1 A3=0, written cell on BLT starts at 0
XBD_L dl hi vddb 0 sg13g2_buf_1
XBA_L al 0 vddb 0 sg13g2_buf_1
XBW_l0 wen_l0 wens vddb 0 sg13g2_buf_1
XWD_l0 dl al wen_l0 blt_l0 blb_l0 vdw vdd 0 rk_wdrv
XPQ_l0 blt_l0 blb_l0 pre vhalf 0 rk_preq
CBLT_l0 blt_l0 0 12f
CBLB_l0 blb_l0 0 12f
RWLT_l0 wlsel wlt_l0 2k
XCT_l0 blt_l0 wlt_l0 vdh vsl 0 rk_cell5t
XCB_l0 blb_l0 0 vdh vsl 0 rk_cell5t
XBW_l1 wen_l1 wens vddb 0 sg13g2_buf_1
XWD_l1 dl al wen_l1 blt_l1 blb_l1 vdw vdd 0 rk_wdrv
XPQ_l1 blt_l1 blb_l1 pre vhalf 0 rk_preq
CBLT_l1 blt_l1 0 12f
CBLB_l1 blb_l1 0 12f
RWLT_l1 wlsel wlt_l1 2k
XCT_l1 blt_l1 wlt_l1 vdh vsl 0 rk_cell5t
XCB_l1 blb_l1 0 vdh vsl 0 rk_cell5t
XBW_l2 wen_l2 wens vddb 0 sg13g2_buf_1
XWD_l2 dl al wen_l2 blt_l2 blb_l2 vdw vdd 0 rk_wdrv
XPQ_l2 blt_l2 blb_l2 pre vhalf 0 rk_preq
CBLT_l2 blt_l2 0 12f
CBLB_l2 blb_l2 0 12f
RWLT_l2 wlsel wlt_l2 2k
XCT_l2 blt_l2 wlt_l2 vdh vsl 0 rk_cell5t
XCB_l2 blb_l2 0 vdh vsl 0 rk_cell5t
XBW_l3 wen_l3 wens vddb 0 sg13g2_buf_1
XWD_l3 dl al wen_l3 blt_l3 blb_l3 vdw vdd 0 rk_wdrv
XPQ_l3 blt_l3 blb_l3 pre vhalf 0 rk_preq
CBLT_l3 blt_l3 0 12f
CBLB_l3 blb_l3 0 12f
RWLT_l3 wlsel wlt_l3 2k
XCT_l3 blt_l3 wlt_l3 vdh vsl 0 rk_cell5t
XCB_l3 blb_l3 0 vdh vsl 0 rk_cell5t
XBW_l4 wen_l4 wens vddb 0 sg13g2_buf_1
XWD_l4 dl al wen_l4 blt_l4 blb_l4 vdw vdd 0 rk_wdrv
XPQ_l4 blt_l4 blb_l4 pre vhalf 0 rk_preq
CBLT_l4 blt_l4 0 12f
CBLB_l4 blb_l4 0 12f
RWLT_l4 wlsel wlt_l4 2k
XCT_l4 blt_l4 wlt_l4 vdh vsl 0 rk_cell5t
XCB_l4 blb_l4 0 vdh vsl 0 rk_cell5t
XBW_l5 wen_l5 wens vddb 0 sg13g2_buf_1
XWD_l5 dl al wen_l5 blt_l5 blb_l5 vdw vdd 0 rk_wdrv
XPQ_l5 blt_l5 blb_l5 pre vhalf 0 rk_preq
CBLT_l5 blt_l5 0 12f
CBLB_l5 blb_l5 0 12f
RWLT_l5 wlsel wlt_l5 2k
XCT_l5 blt_l5 wlt_l5 vdh vsl 0 rk_cell5t
XCB_l5 blb_l5 0 vdh vsl 0 rk_cell5t
XBW_l6 wen_l6 wens vddb 0 sg13g2_buf_1
XWD_l6 dl al wen_l6 blt_l6 blb_l6 vdw vdd 0 rk_wdrv
XPQ_l6 blt_l6 blb_l6 pre vhalf 0 rk_preq
CBLT_l6 blt_l6 0 12f
CBLB_l6 blb_l6 0 12f
RWLT_l6 wlsel wlt_l6 2k
XCT_l6 blt_l6 wlt_l6 vdh vsl 0 rk_cell5t
XCB_l6 blb_l6 0 vdh vsl 0 rk_cell5t
XBW_l7 wen_l7 wens vddb 0 sg13g2_buf_1
XWD_l7 dl al wen_l7 blt_l7 blb_l7 vdw vdd 0 rk_wdrv
XPQ_l7 blt_l7 blb_l7 pre vhalf 0 rk_preq
CBLT_l7 blt_l7 0 12f
CBLB_l7 blb_l7 0 12f
RWLT_l7 wlsel wlt_l7 2k
XCT_l7 blt_l7 wlt_l7 vdh vsl 0 rk_cell5t
XCB_l7 blb_l7 0 vdh vsl 0 rk_cell5t
XBW_l8 wen_l8 wens vddb 0 sg13g2_buf_1
XWD_l8 dl al wen_l8 blt_l8 blb_l8 vdw vdd 0 rk_wdrv
XPQ_l8 blt_l8 blb_l8 pre vhalf 0 rk_preq
CBLT_l8 blt_l8 0 12f
CBLB_l8 blb_l8 0 12f
RWLT_l8 wlsel wlt_l8 2k
XCT_l8 blt_l8 wlt_l8 vdh vsl 0 rk_cell5t
XCB_l8 blb_l8 0 vdh vsl 0 rk_cell5t
XBW_l9 wen_l9 wens vddb 0 sg13g2_buf_1
XWD_l9 dl al wen_l9 blt_l9 blb_l9 vdw vdd 0 rk_wdrv
XPQ_l9 blt_l9 blb_l9 pre vhalf 0 rk_preq
CBLT_l9 blt_l9 0 12f
CBLB_l9 blb_l9 0 12f
RWLT_l9 wlsel wlt_l9 2k
XCT_l9 blt_l9 wlt_l9 vdh vsl 0 rk_cell5t
XCB_l9 blb_l9 0 vdh vsl 0 rk_cell5t
XBW_l10 wen_l10 wens vddb 0 sg13g2_buf_1
XWD_l10 dl al wen_l10 blt_l10 blb_l10 vdw vdd 0 rk_wdrv
XPQ_l10 blt_l10 blb_l10 pre vhalf 0 rk_preq
CBLT_l10 blt_l10 0 12f
CBLB_l10 blb_l10 0 12f
RWLT_l10 wlsel wlt_l10 2k
XCT_l10 blt_l10 wlt_l10 vdh vsl 0 rk_cell5t
XCB_l10 blb_l10 0 vdh vsl 0 rk_cell5t
XBW_l11 wen_l11 wens vddb 0 sg13g2_buf_1
XWD_l11 dl al wen_l11 blt_l11 blb_l11 vdw vdd 0 rk_wdrv
XPQ_l11 blt_l11 blb_l11 pre vhalf 0 rk_preq
CBLT_l11 blt_l11 0 12f
CBLB_l11 blb_l11 0 12f
RWLT_l11 wlsel wlt_l11 2k
XCT_l11 blt_l11 wlt_l11 vdh vsl 0 rk_cell5t
XCB_l11 blb_l11 0 vdh vsl 0 rk_cell5t
* --- case d1a0: D=1 A3=0
XBD_d1a0 d_d1a0 hi vddb 0 sg13g2_buf_1
XBA_d1a0 a3_d1a0 0 vddb 0 sg13g2_buf_1
XPQ_d1a0 blt_d1a0 blb_d1a0 pre vhalf 0 rk_preq
XSA_d1a0 blt_d1a0 blb_d1a0 iso sat_d1a0 sab_d1a0 spl_d1a0 snl_d1a0 vpp 0 rk_sa
XSD_d1a0 sae spl_d1a0 snl_d1a0 vpp vhalf 0 rk_sad
XBW_d1a0 wen_d1a0 wens vddb 0 sg13g2_buf_1
XWD_d1a0 d_d1a0 a3_d1a0 wen_d1a0 blt_d1a0 blb_d1a0 vdw vdd 0 rk_wdrv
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
XWD_d0a0 d_d0a0 a3_d0a0 wen_d0a0 blt_d0a0 blb_d0a0 vdw vdd 0 rk_wdrv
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
XWD_d1a1 d_d1a1 a3_d1a1 wen_d1a1 blt_d1a1 blb_d1a1 vdw vdd 0 rk_wdrv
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
XWD_d0a1 d_d0a1 a3_d0a1 wen_d0a1 blt_d0a1 blb_d0a1 vdw vdd 0 rk_wdrv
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
.ic v(xct_l0.n1)={vsl} v(xct_l0.n2)={vdd+dvdh} v(xct_l1.n1)={vsl} v(xct_l1.n2)={vdd+dvdh} v(xct_l2.n1)={vsl} v(xct_l2.n2)={vdd+dvdh} v(xct_l3.n1)={vsl} v(xct_l3.n2)={vdd+dvdh} v(xct_l4.n1)={vsl} v(xct_l4.n2)={vdd+dvdh} v(xct_l5.n1)={vsl} v(xct_l5.n2)={vdd+dvdh}
.ic v(xct_l6.n1)={vsl} v(xct_l6.n2)={vdd+dvdh} v(xct_l7.n1)={vsl} v(xct_l7.n2)={vdd+dvdh} v(xct_l8.n1)={vsl} v(xct_l8.n2)={vdd+dvdh} v(xct_l9.n1)={vsl} v(xct_l9.n2)={vdd+dvdh} v(xct_l10.n1)={vsl} v(xct_l10.n2)={vdd+dvdh} v(xct_l11.n1)={vsl} v(xct_l11.n2)={vdd+dvdh}
.tran 5p 7n
.control
save wen_d1a0 pre vdd vpp vdw xhd.g blt_d1a0 blb_d1a0 blt_d0a0 blb_d0a0 blt_d1a1 blb_d1a1 blt_d0a1 blb_d0a1 xct_d1a0.n1 xct_d0a0.n1 xcb_d1a1.n1 xcb_d0a1.n1 xct_d1a0.n2 xct_d0a0.n2 xcb_d1a1.n2 xcb_d0a1.n2
run
rusage all
let vh = v(vdd)[0]/2
let pvh = v(vpp)[0]/2
let vtop = v(vdd)[0]-0.03
let vbot = 0.03
let vhp = v(vdd)[0]/2+0.005
let vhm = v(vdd)[0]/2-0.005
meas tran twen when v(wen_d1a0)=vh rise=1 from=1.8n to=2.6n
meas tran twenf when v(wen_d1a0)=vh fall=1 from=3.8n to=4.6n
let vtrip = v(vdd)[0]/2+0.2
meas tran vdw_min min v(vdw) from=2.4n to=3.84n
meas tran tg when v(xhd.g)=pvh fall=1 from=1.8n to=3n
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
meas tran tflipl_d1a0 when v(xct_d1a0.n2)=vtrip fall=1 from=2.3n to=6.5n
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
meas tran tflipl_d0a0 when v(xct_d0a0.n2)=vtrip rise=1 from=2.3n to=6.5n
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
meas tran tflipl_d1a1 when v(xcb_d1a1.n2)=vtrip fall=1 from=2.3n to=6.5n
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
meas tran tflipl_d0a1 when v(xcb_d0a1.n2)=vtrip rise=1 from=2.3n to=6.5n
meas tran tshi_d0a1 when v(blt_d0a1)=vhp fall=1 from=4.3n to=7n
meas tran tslo_d0a1 when v(blb_d0a1)=vhm rise=1 from=4.3n to=7n
meas tran blt15_d0a1 find v(blt_d0a1) at=6.5n
meas tran blb15_d0a1 find v(blb_d0a1) at=6.5n
.endc
.end
