* rk_ctrl: input latches and the self-timed access cycle of the Rakel-Halfline macro (hand-written).
* Second cut, in the macro (it replaced the first cut, a script-typed netlist); status and figures in docs/blocks/rk_ctrl.md.
* Ports: CLK ME WE A0 A1 A2 A3 TSE SE (in, VDD level); AL0..AL3 TSEL (latched address and test pin,
* VDD); WLEN (VDD); PRE ISO SAE (VPP); WEN OLE (VDD); WAT WAB (write assist, VDD); LCK (VDD);
* RWL (in, VPP level: rk_rowdec's replica word line, the same net that drives rk_replica); VDD VPP VSS.
* Why RWL is a port: the write's word-line pulse and assist window are timed from the word line
* itself (RWL rises within 50 ps of a WL), not from a VDD delay chain started at PRE; the long-L
* chain that did it slowed about twice from tt to ss, far more than the cell's flip, and held
* the word line 4.4-4.6 ns at ss. A port keeps the decoder's copy of a row's path the one reference.
*
* Cycle (edges named as in docs/blocks/rk_ctrl.md):
*  idle  CLK low, ACT = 0: LCK = 0, the seven input latches (rk_dlat) are open; PRE = ISO = VPP,
*        WLEN = SAE = WEN = OLE = WAT = WAB = 0.
*  start CLK rises with EN = MEL and not DONE (settled while CLK is low): SETB = NAND2(CLK, EN)
*        falls, the access latch ACT rises (stage 2) and pulls PRE down through a VDD-gated nMOS
*        stack (R12). WLEN = NOR(PRE, WLB), whose series pMOS has its gate on PRE itself: WLEN rises
*        only once PRE is sensed low (stage 3). PRE and WLEN cannot overlap (one sensed edge).
*        ACT latched (ACTN low) sets DONE, which ends the SETB pulse: SETB is high long before the
*        access ends, so the end resets ACT directly. LCK = CLK or ACT (NOR of ACT itself, then a
*        driver) closes the latches at the edge and keeps them closed to the access's end.
*  read  SE rises: ISO falls (VPP NOR) and SAEB_H falls, SAE rises (VPP inverter), both straight from
*        SE in parallel; WLEN falls (WLOK). SAE sensed (SAS), one short delay pair: OLE rises; one
*        more short pair and two inverters: ENDR, OLE falls (Q latched); ENDR pulls ACT down
*        directly: SAE falls, ISO and PRE rise.
*  write ISO falls with ACTW; WEN rises once PRE is sensed low (PRESL). WAT or WAB (by AL3) rises
*        from ACT (before the word line). The write timer node WX (held at VDD outside a write) is
*        discharged from RWL's rise by one nMOS whose gate is RWL at VPP; WX's fall ends WAT/WAB
*        (two gates) and, through WEND, WLOK, WLB and WLEN, the word line (four gates and the
*        decoder): the rails return with the word line still up. WREND = WEND, RWL low (the word
*        line is down) and ACTW: WEN falls and ACT is pulled down directly; PRE and ISO rise.
*  DONE  set once ACT is latched, cleared while CLK is low and ACT is low: one access per CLK edge.
*  no-op CLK rises with MEL = 0: RSTB resets ACT whatever its state (also the power-up reset).
* Leakage: VPP lines pulled low by stacked nMOS, VPP pull-ups that idle off stacked; the delay pairs
*  are minimum inverters.
*
* --- named gates of this block (own devices; kit cells sg13g2_* are used at VDD where they fit) ---
* rkc_inv: VDD inverter, sizes per instance
.subckt rkc_inv A Y VDD VSS wn=0.3u wp=0.6u
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ pull-down, size per instance
XP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1  $ pull-up, size per instance
.ends rkc_inv
* rkc_nand2: VDD NAND2; A's pMOS sized apart (the input whose fall must be fast)
.subckt rkc_nand2 A B Y VDD VSS wn=0.6u wpa=0.6u wpb=0.3u
XNA Y A nn VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ stack device, A
XNB nn B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ stack device, B
XPA Y A VDD VDD sg13_lv_pmos w={wpa} l=0.13u ng=1  $ pull-up on A
XPB Y B VDD VDD sg13_lv_pmos w={wpb} l=0.13u ng=1  $ pull-up on B
.ends rkc_nand2
* rkc_nand3: VDD NAND3, A next to the output (the late, timing input)
.subckt rkc_nand3 A B C Y VDD VSS wn=0.9u wp=0.3u
XNA Y A n1 VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ stack device, A (the edge)
XNB n1 B n2 VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ stack device, B (a level)
XNC n2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ stack device, C (a level)
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1  $ pull-up on A
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1  $ pull-up on B
XPC Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1  $ pull-up on C
.ends rkc_nand3
* rkc_nor2p: WLEN = NOR(P, B); P is a VPP-level line (PRE): the pMOS on P is off (gate above its
* source) while P is high and conducts only once P is below VDD - |Vtp|: the sensed edge
.subckt rkc_nor2p P B Y VDD VSS wn=0.6u wp=2u
XPP np P VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=2  $ series pMOS on PRE, at the rail
XPB Y B np VDD sg13_lv_pmos w={wp} l=0.13u ng=2  $ series pMOS on B (already low when PRE falls)
XNP Y P VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ holds Y low while PRE is high
XNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ pulls Y low when B rises (end of the word line)
.ends rkc_nor2p
* rkc_dly2: delay pair that delays a rising input and passes a falling one within two short stages
* (a timing chain that flushes at once when its access ends): stage 1's nMOS and stage 2's pMOS are long
.subckt rkc_dly2 A Y VDD VSS l=0.5u
XN1 m A VSS VSS sg13_lv_nmos w=0.15u l={l} ng=1  $ long, minimum width: the slow edge (A rising)
XP1 m A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  $ short: A falling passes fast
XN2 Y m VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ short: the fast edge (Y falling)
XP2 Y m VDD VDD sg13_lv_pmos w=0.3u l={l} ng=1  $ long: the slow edge (Y rising)
.ends rkc_dly2
* rkc_hinv: VPP line driver with a VDD-level input (PRE): nMOS stack pulls the line down with VDD
* gate drive (R12); the pMOS from VPP sees only VPP - VDD with A high (nearly off, a small current
* during the access only) and the full VPP with A low (idle): no shifter on the path
.subckt rkc_hinv A Y VPP VSS wn=2u wp=2u
XP Y A VPP VPP sg13_lv_pmos w={wp} l=0.13u ng=2  $ pull-up, on in idle
XN1 Y A nn VSS sg13_lv_nmos w={wn} l=0.13u ng=2  $ pull-down, stacked: 1.2 V across it in idle
XN2 nn A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=2  $ second of the stack
.ends rkc_hinv
* rkc_hnand2: VPP NAND2 with VDD-level inputs (SAEB_H): parallel pMOS from VPP, nMOS stack
.subckt rkc_hnand2 A B Y VPP VSS wn=2u wp=0.6u
XPA Y A VPP VPP sg13_lv_pmos w={wp} l=0.13u ng=1  $ pull-up on A, on in idle
XPB Y B VPP VPP sg13_lv_pmos w={wp} l=0.13u ng=1  $ pull-up on B
XNA Y A nn VSS sg13_lv_nmos w={wn} l=0.13u ng=2  $ stack device, A = SE (the edge), at the output
XNB nn B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=2  $ stack device, B (a level)
.ends rkc_hnand2
* rkc_hiso: ISO = NOT(A.B + W) at VPP with VDD-level inputs: W's pMOS in series with A's and B's in
* parallel; the A.B and W pull-downs in parallel, W's stacked (both idle off with 1.2 V across)
.subckt rkc_hiso A B W Y VPP VSS wn=2u wnw=1u wp=2u
XPW Y W pw VPP sg13_lv_pmos w={wp} l=0.13u ng=2  $ series pull-up on W
XPA pw A VPP VPP sg13_lv_pmos w={wp} l=0.13u ng=2  $ pull-up on A
XPB pw B VPP VPP sg13_lv_pmos w={wp} l=0.13u ng=2  $ pull-up on B
XNA Y A na VSS sg13_lv_nmos w={wn} l=0.13u ng=2  $ A = SE, at the output
XNB na B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=2  $ B (a level)
XNW1 Y W nw VSS sg13_lv_nmos w={wnw} l=0.13u ng=1  $ W stack (the write's ISO fall is not critical)
XNW2 nw W VSS VSS sg13_lv_nmos w={wnw} l=0.13u ng=1  $ second of the stack
.ends rkc_hiso
* rkc_vinv: VPP inverter with a VPP-level input (SAE); the pMOS, off in idle, stacked
.subckt rkc_vinv A Y VPP VSS wn=1u wp=3u
XP1 Y A np VPP sg13_lv_pmos w={wp} l=0.13u ng=2  $ pull-up, stacked (idle off with 1.2 V across)
XP2 np A VPP VPP sg13_lv_pmos w={wp} l=0.13u ng=2  $ second of the stack
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ pull-down, on in idle
.ends rkc_vinv
* rkc_bigs: driver with a stacked pMOS (WEN: idles low, its pull-up off with VDD across)
.subckt rkc_bigs A Y VDD VSS wn=2u wp=8u
XP1 Y A np VDD sg13_lv_pmos w={wp} l=0.13u ng=8  $ pull-up, stacked for leakage
XP2 np A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=8  $ second of the stack
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=2  $ pull-down, on in idle
.ends rkc_bigs

* rkc_nor2: VDD NOR2, the rising output timed (series pMOS wide)
.subckt rkc_nor2 A B Y VDD VSS wn=0.6u wp=2u
XPB pb B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=2  $ series pull-up, B (the level) at the rail
XPA Y A pb VDD sg13_lv_pmos w={wp} l=0.13u ng=2  $ series pull-up, A (the edge) at the output
XNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ pull-down on A
XNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ pull-down on B (ends the pulse)
.ends rkc_nor2
* rkc_nor3: VDD NOR3 whose rising output is timed: three series pMOS, wide
.subckt rkc_nor3 A B C Y VDD VSS wn=0.6u wp=2u
XPC pc C VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=2  $ series pull-up, C at the rail
XPB pb B pc VDD sg13_lv_pmos w={wp} l=0.13u ng=2  $ series pull-up, B
XPA Y A pb VDD sg13_lv_pmos w={wp} l=0.13u ng=2  $ series pull-up, A (the late input) at the output
XNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ pull-down on A
XNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ pull-down on B
XNC Y C VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ pull-down on C
.ends rkc_nor3
* rkc_nand4: VDD NAND4, A next to the output (the timed input), the others levels
.subckt rkc_nand4 A B C D Y VDD VSS wn=2u wp=0.6u
XNA Y A n1 VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ stack device, A (the edge)
XNB n1 B n2 VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ stack device, B
XNC n2 C n3 VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ stack device, C
XND n3 D VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ stack device, D
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1  $ pull-up on A
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1  $ pull-up on B
XPC Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1  $ pull-up on C
XPD Y D VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1  $ pull-up on D
.ends rkc_nand4
* rkc_a211oi: Y = NOT(A.B + C + D) (ACT's reset: the no-op edge, or the end of a read or a write);
* the falling output (the reset) is the timed edge: one nMOS per term, sized per instance
.subckt rkc_a211oi A B C D Y VDD VSS wn=1u wp=1u
XNA Y A na VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ A.B term, stack
XNB na B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ A.B term, stack
XNC Y C VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ C term (end of read)
XND Y D VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ D term (end of write)
XPA p1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1  $ pull-up on A, parallel with B's
XPB p1 B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1  $ pull-up on B
XPC p2 C p1 VDD sg13_lv_pmos w={wp} l=0.13u ng=1  $ series pull-up on C
XPD Y D p2 VDD sg13_lv_pmos w={wp} l=0.13u ng=1  $ series pull-up on D (release, not timed)
.ends rkc_a211oi

.subckt rk_ctrl CLK ME WE A0 A1 A2 A3 TSE SE AL0 AL1 AL2 AL3 TSEL WLEN PRE ISO SAE WEN OLE WAT WAB LCK RWL VDD VPP VSS
* --- input latches, transparent while LCK = 0 (decode and set-up before the edge)
XLME ME  CLK MEL  VDD VSS rk_dlat  $ ME: used only while CLK is high (start and no-op reset), so it is closed by CLK alone:
*   after power-up it is open while CLK is low whatever ACT holds, and the first ME=0 edge resets ACT
*   (closed by LCK, a latch left at mid-level by the supply ramp stayed there for over 15 ns at ss, 0 C)
XLWE WE  LCK WEL  VDD VSS rk_dlat  $ WE: read or write for the whole access
XLA0 A0  LCK AL0  VDD VSS rk_dlat  $ drives the decoder's predecode gates directly (about 10 fF)
XLA1 A1  LCK AL1  VDD VSS rk_dlat  $ same
XLA2 A2  LCK AL2  VDD VSS rk_dlat  $ same
XLA3 A3  LCK AL3I VDD VSS rk_dlat  $ buffered below: AL3 carries about 90 fF
XLTS TSE LCK TSEL VDD VSS rk_dlat  $ drives the replica's test switch (about 5 fF)
XBA3A AL3I AL3B VDD VSS rkc_inv wn=0.6u wp=1.2u  $ AL3 predriver (also the assist's half select)
XBA3B AL3B AL3 VDD VSS rkc_inv wn=2u wp=4u  $ AL3 driver: 90 fF within the set-up time (1/2 um took 1.5 ns at ss)
* --- LCK = CLK or ACT: closes the latches at the edge, keeps them closed to the access's end
XLCKB CLK ACT LCKB VDD VSS rkc_nor2 wn=1u wp=4u  $ LCK = CLK or ACT: NOR from ACT itself (a kit or2_2 on the buffered ACT reopened the latches 1.8 ns after ACT fell at ss)
XLCKD LCKB LCK VDD VSS rkc_inv wn=3u wp=6u  $ LCK driver: 7 latches here and 16 column latches (about 45 fF)
* --- start and the access latch ACT (critical path: CLK -> SETB -> ACT -> PRE falls -> WLEN)
XIME MELB MEL VDD VSS sg13g2_inv_1  $ for the no-op reset
XIWE WELB WEL VDD VSS sg13g2_inv_1  $ read select
XSET CLK EN SETB VDD VSS rkc_nand2 wn=4u wpa=1u wpb=0.6u  $ stage 1: the edge is CLK itself; a 2-stack (a 3-stack with ME and DONE took 0.43 ns at ss)
XDN2 DONEB DONEX VDD VSS rkc_inv wn=0.3u wp=0.6u  $ DONE while CLK is high
XEN MELB DONEX EN VDD VSS rkc_nor2 wn=0.3u wp=1u  $ EN = MEL and not DONE, settled while CLK is low; falls after the start and ends the SETB pulse
XRST CLK MELB ENDR WREND RSTB VDD VSS rkc_a211oi wn=1u wp=2u  $ ACT reset: no-op edge (power-up), end of read, end of write; one gate from either end
XACT SETB ACTN ACT VDD VSS rkc_nand2 wn=3u wpa=8u wpb=0.6u  $ stage 2: ACT, 8 um pMOS on SETB drives the PRE stack, LCK's NOR, WLB and the assist gates (about 40 fF)
XACN ACT RSTB ACTN VDD VSS rkc_nand2 wn=0.6u wpa=0.6u wpb=1.2u  $ latch feedback; 1.2 um on RSTB (no-op reset), 0.6 um on ACT: holds ACT low once the end pulled it down
XACRW ACT WREND VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2  $ end of a write resets ACT directly (SETB is high by then: no fight with the 8 um pMOS)
XACRR ACT ENDR VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2  $ end of a read, the same; 4 um: ACT (about 40 fF) falls within 0.3 ns of ENDR at ss
XAD1 ACT ACTX VDD VSS rkc_inv wn=0.3u wp=0.6u  $ ACT buffer for the read split (not timed)
XAD2 ACTX ACTD VDD VSS rkc_inv wn=0.6u wp=1.2u  $ drives the read AND2
* --- PRE: VPP line pulled down from ACT at VDD (R12); rises as soon as ACT falls
XPRE ACT PRE VPP VSS rkc_hinv wn=8u wp=2u  $ 30 fF: 8 um stacked pair (VDD gate drive, R12); 2 um pull-up returns PRE within 0.2 ns
* --- WLEN: NOR of PRE (sensed low) and WLB (low while the word line may run)
XWLB ACT WLOK WLB VDD VSS rkc_nand2 wn=1u wpa=0.6u wpb=2u  $ low one gate after ACT, before PRE is down; 2 um on WLOK: the word line's end
XWLOK WLOK SE WELB WEND VDD VSS sg13g2_a21oi_1  $ word line ends at SE (read) or WEND (write)
XWLEN PRE WLB WLEN VDD VSS rkc_nor2p wn=1.5u wp=5u  $ stage 3: 5 um series pMOS pair into the decoder's 8 fF and 10 fF of wire (7 um loaded PRE more than it gained)
* --- read/write split of ACT
XAWB ACT WEL ACTWB VDD VSS rkc_nand2 wn=1u wpa=2u wpb=0.6u  $ write access, from ACT itself (a buffered ACT cost 0.7 ns at tt)
XAW ACTWB ACTW VDD VSS rkc_inv wn=1.5u wp=3u  $ drives ISO's W stack, the WEN gate and the write timer (about 15 fF)
XAR RDACT ACTD WELB VDD VSS sg13g2_and2_1  $ read access
* --- ISO and SAE, both straight from SE in parallel (one gate each to their VPP line)
XISO SE RDACT ACTW ISO VPP VSS rkc_hiso wn=4u wnw=2u wp=2u  $ 40 fF: 4 um stack from SE (3 um let ISO fall 0.35 ns after SAE at ss)
XSAB SE RDACT SAEBH VPP VSS rkc_hnand2 wn=6u wp=0.3u  $ SAE's first stage, 6 um stack from SE; 0.3 um pull-ups fight little (gate at VDD)
XSAE SAEBH SAE VPP VSS rkc_vinv wn=1u wp=4u  $ 55 fF (16 rk_sad inputs and wire), stacked 4 um pMOS at full VPP drive (6 um loaded SAEB_H more than it gained)
* --- OLE: SAE sensed, one delay pair (SA resolve), high for one more pair and two inverters
XSAS SAS SAEBH VDD VSS sg13g2_inv_1  $ senses SAEB_H falling (its pMOS gate at VPP is off in idle)
XD1 SAS OLST VDD VSS rkc_dly2 l=0.13u  $ resolve time: SAE -> OLE 0.63 ns at tt, 1.54 ns at ss
XD1B OLSTB OLST VDD VSS sg13g2_inv_1  $ sharpens the slow chain edge
XD1C OLSTS OLSTB VDD VSS sg13g2_inv_1  $ sharp OLST: the OLE width does not depend on D1's slope
XD2A OLSTS endd VDD VSS rkc_dly2 l=0.2u  $ OLE width, one short pair and two inverters: Q settles before OLE falls (two l=0.25 pairs held OLE 2.9 ns at ss)
XEB1 endd endrb VDD VSS rkc_inv wn=0.3u wp=0.6u  $ the pair's slow edge sharpened
XEB2 endrb ENDR VDD VSS rkc_inv wn=1u wp=2u  $ ENDR drives OLE's NOR, ACT's direct reset and RSTB (about 12 fF): the pair's long pMOS alone took over 1 ns at ss
XOLE OLSTB ENDR OLEI VDD VSS rkc_nor2 wn=1u wp=2u  $ OLE = OLST and not ENDR (a kit nor2_2 gave a 0.39 V runt at ss); drives only the buffer below
XOLB1 OLEI OLEB VDD VSS rkc_inv wn=1.5u wp=3u  $ OLE buffer, first stage (fanout about 4)
XOLB2 OLEB OLE VDD VSS rkc_inv wn=6u wp=12u  $ OLE buffer, output: 16 rk_dout and 48 um of wire, about 100 fF (the NOR alone gave a 0.5 V runt in the macro at tt)
* --- write: assist and word-line length, timed from the word line itself (RWL, sensed)
XPSL PRESL PRE VDD VSS sg13g2_inv_1  $ PRE sensed low (pMOS gate at VPP: off while PRE is high)
* write timer: WX is held at VDD by ACTW low; in a write it is discharged through XWTA, whose gate is
* RWL at VPP (the drive of the cell's access device, not a VDD delay), from the word line's rise
XWTP WX ACTW VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1  $ resets WX within the flush (off during a write)
XWTA WX RWL wx1 VSS sg13_lv_nmos w=0.15u l=3u ng=1  $ the timing current: 1.2 V gate drive at every corner (tracks the cell's access device, not VDD), one device; L 3 um: at 0.5 um the 1.5 ns word line (tt) ended before the 16-column WEN had lifted the line, and a written 1 fell back in the macro
XWTB wx1 ACTW VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ write only; wide, so XWTA alone sets the rate
XWTK WX WEND wx1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ keeper: holds WX low once the word line is down (stacked on XWTB: never fights XWTP)
XWEI WX WEND VDD VSS rkc_inv wn=0.6u wp=1.2u  $ senses WX: WEND ends the word line (WLOK)
XWEB WEND WENDB VDD VSS rkc_inv wn=1u wp=2u  $ WENDB: the WEN and WREND gates (about 11 um of gate)
XWTB1 ACT WEL AL3B WX WATB VDD VSS rkc_nand4 wn=2u wp=1u  $ top half (A3 = 0): from ACT itself (ACTW, and ACTD, came too close to the word line at ss) to WX's fall,
*   two gates before the word line's end begins (WX -> WEND -> WLOK -> WLB -> WLEN -> decoder): the rails return with the word line still up
XWTB2 WATB WAT VDD VSS rkc_inv wn=1u wp=2u  $ WAT, 20 fF (a kit and3_1 took about 1 ns at ss)
XWBB1 ACT WEL AL3I WX WABB VDD VSS rkc_nand4 wn=2u wp=1u  $ bottom half (A3 = 1)
XWBB2 WABB WAB VDD VSS rkc_inv wn=1u wp=2u  $ WAB, 20 fF
XWRE WENDB RWL ACTWB WREND VDD VSS rkc_nor3 wn=1u wp=2u  $ write done: WEND and the word line down (RWL's pMOS, gate at VPP, conducts only once RWL is low),
*   only within a write access: ACT's fall ends it at once (and a WX left low by power-up cannot hold ACT reset)
XWRB WRENDB WREND VDD VSS sg13g2_inv_1  $ WEN ends with the word line down, before PRE rises
XWNX ACTW PRESL WRENDB WENX VDD VSS rkc_nand3 wn=6u wp=4u  $ WEN gate: write, PRE low, word line not yet down
XWEN WENX WEN VDD VSS rkc_bigs wn=6u wp=40u  $ about 600 fF (16 write drivers at about 35 fF each and the header's input): 40 um stacked pMOS, WEN up with the word line
* --- end of access and DONE
XDN ACTN DONEB DONE VDD VSS rkc_nand2 wn=0.6u wpa=0.6u wpb=0.3u  $ DONE set once ACT is latched (ACTN low): SETB is a pulse, high again well before the end
XDNB DONE CLK DONEB VDD VSS rkc_nand2 wn=0.6u wpa=0.6u wpb=0.6u  $ cleared while CLK is low and the access is over: one access per CLK edge
.ends rk_ctrl
