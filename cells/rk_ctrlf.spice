* rk_ctrlf: input latches and the self-timed access cycle of the Rakel-Halfline macro (hand-written).
* Second cut, benched alone and not yet in the macro (rk_ctrl is); status in docs/blocks/rk_ctrlf.md.
* Ports: CLK ME WE A0 A1 A2 A3 TSE SE (in, VDD level); AL0..AL3 TSEL (latched address and test pin,
* VDD); WLEN (VDD); PRE ISO SAE (VPP); WEN OLE (VDD); WAT WAB (write assist, VDD); LCK (VDD); VDD VPP VSS.
*
* Cycle (edges named as in docs/blocks/rk_ctrlf.md):
*  idle  CLK low, ACT = 0: LCK = 0, the seven input latches (rk_dlat) are open; PRE = ISO = VPP,
*        WLEN = SAE = WEN = OLE = WAT = WAB = 0.
*  start CLK rises with MEL = 1 and DONE = 0: SETB = NAND3(CLK, MEL, DONEB) falls, the access latch
*        ACT rises (stage 2) and pulls PRE down through a VDD-gated nMOS stack (R12). WLEN =
*        NOR(PRE, WLB), whose series pMOS has its gate on PRE itself: WLEN rises only once PRE is
*        sensed low (stage 3). PRE and WLEN cannot overlap (one sensed edge, no chain).
*        LCK = CLK or ACT closes the latches at the edge and keeps them closed to the access's end.
*  read  SE rises: ISO falls (VPP NOR) and SAEB_H falls, SAE rises (VPP inverter), both straight from
*        SE in parallel; WLEN falls (WLOK). SAE sensed (SAS), one delay pair: OLE rises; a second
*        pair: ENDR, OLE falls (Q latched); ENDR resets ACT: SAE falls, ISO and PRE rise.
*  write ISO falls with ACTW; WEN rises once PRE is sensed low (PRESL). WLS = WLEN and WEL starts a
*        delay: WAT or WAB (by AL3) is high from WLS to WADONE (outlasts the cell's flip); WEND one
*        pair later (the node passes 90% after the rails return) ends WLEN and WEN; WREND one pair
*        later (the word line is down) resets ACT: PRE and ISO rise.
*  DONE  set by the end of the access, cleared while CLK is low: one access per CLK edge.
*  no-op CLK rises with MEL = 0: RSTB resets ACT whatever its state (also the power-up reset).
* Leakage: VPP lines pulled low by stacked nMOS, VPP pull-ups that idle off stacked; the delay pairs
*  are long-channel minimum inverters.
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

.subckt rk_ctrlf CLK ME WE A0 A1 A2 A3 TSE SE AL0 AL1 AL2 AL3 TSEL WLEN PRE ISO SAE WEN OLE WAT WAB LCK VDD VPP VSS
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
XBA3A AL3I AL3B VDD VSS rkc_inv wn=0.3u wp=0.6u  $ AL3 predriver (also the assist's half select)
XBA3B AL3B AL3 VDD VSS rkc_inv wn=1u wp=2u  $ AL3 driver: 90 fF within the set-up time
* --- LCK = CLK or ACT: closes the latches at the edge, keeps them closed to the access's end
XLCK LCK CLK ACTD VDD VSS sg13g2_or2_2  $ kit cell: 23 latches' clock gates and the wire, about 35 fF
* --- start and the access latch ACT (critical path: CLK -> SETB -> ACT -> PRE falls -> WLEN)
XIME MELB MEL VDD VSS sg13g2_inv_1  $ for the no-op reset
XIWE WELB WEL VDD VSS sg13g2_inv_1  $ read select
XSET CLK MEL DONEB SETB VDD VSS rkc_nand3 wn=3u wp=1u  $ stage 1: the edge is CLK itself; wide stack for a fast fall into the ACT gate
XRST RSTB CLK MELB ENDQ VDD VSS sg13g2_a21oi_1  $ ACT reset: no-op edge (power-up) or end of access
XACT SETB ACTN ACT VDD VSS rkc_nand2 wn=1.5u wpa=6u wpb=0.6u  $ stage 2: ACT, 6 um pMOS on SETB drives the PRE stack and WLB (about 20 fF)
XACN ACT RSTB ACTN VDD VSS rkc_nand2 wn=0.5u wpa=0.3u wpb=0.3u  $ latch feedback, light
XAD1 ACT ACTX VDD VSS rkc_inv wn=0.3u wp=0.6u  $ ACT buffer: keeps LCK and the read/write split off the critical node
XAD2 ACTX ACTD VDD VSS rkc_inv wn=0.6u wp=1.2u  $ drives two AND2 and the OR2 (about 5 fF)
* --- PRE: VPP line pulled down from ACT at VDD (R12); rises as soon as ACT falls
XPRE ACT PRE VPP VSS rkc_hinv wn=6u wp=2u  $ 30 fF: 6 um stacked pair (VDD gate drive, R12); 2 um pull-up returns PRE within 0.2 ns
* --- WLEN: NOR of PRE (sensed low) and WLB (low while the word line may run)
XWLB ACT WLOK WLB VDD VSS rkc_nand2 wn=1u wpa=0.6u wpb=0.6u  $ low one gate after ACT, before PRE is down
XWLOK WLOK SE WELB WEND VDD VSS sg13g2_a21oi_1  $ word line ends at SE (read) or WEND (write)
XWLEN PRE WLB WLEN VDD VSS rkc_nor2p wn=0.6u wp=5u  $ stage 3: 5 um series pMOS pair into the decoder's 8 fF and 10 fF of wire
* --- read/write split of ACT
XAWB ACT WEL ACTWB VDD VSS rkc_nand2 wn=1u wpa=0.6u wpb=0.6u  $ write access, from ACT itself (a buffered ACT cost 0.7 ns at tt)
XAW ACTWB ACTW VDD VSS rkc_inv wn=1.5u wp=3u  $ drives ISO's W stack, the WEN gate and WLS (about 15 fF)
XAR RDACT ACTD WELB VDD VSS sg13g2_and2_1  $ read access
* --- ISO and SAE, both straight from SE in parallel (one gate each to their VPP line)
XISO SE RDACT ACTW ISO VPP VSS rkc_hiso wn=4u wnw=2u wp=2u  $ 40 fF: 4 um stack from SE
XSAB SE RDACT SAEBH VPP VSS rkc_hnand2 wn=4u wp=0.3u  $ SAE's first stage, 4 um stack from SE; 0.3 um pull-ups fight little (gate at VDD)
XSAE SAEBH SAE VPP VSS rkc_vinv wn=1u wp=6u  $ 55 fF (16 rk_sad inputs and wire), stacked 6 um pMOS
* --- OLE: SAE sensed, one delay pair (SA resolve), high for one more pair
XSAS SAS SAEBH VDD VSS sg13g2_inv_1  $ senses SAEB_H falling (its pMOS gate at VPP is off in idle)
XD1 SAS OLST VDD VSS rkc_dly2 l=0.13u  $ resolve time, about 0.7 ns at ss
XD1B OLSTB OLST VDD VSS sg13g2_inv_1  $ sharpens the slow chain edge
XD1C OLSTS OLSTB VDD VSS sg13g2_inv_1  $ sharp OLST: the OLE width does not depend on D1's slope
XD2A OLSTS od2 VDD VSS rkc_dly2 l=0.25u  $ OLE width: Q settles before OLE falls
XD2B od2 ENDR VDD VSS rkc_dly2 l=0.25u  $ second pair
XOLE OLE OLSTB ENDR VDD VSS sg13g2_nor2_2  $ OLE = OLST and not ENDR, 30 fF
* --- write: assist and word-line length
XPSL PRESL PRE VDD VSS sg13g2_inv_1  $ PRE sensed low (pMOS gate at VPP: off while PRE is high)
XWLS WLS ACTW PRESL VDD VSS sg13g2_and2_1  $ write with PRE low (the word line's start); stays up to the access's end
XD3A WLS w3a VDD VSS rkc_dly2 l=0.35u  $ assist delay: outlasts the flip
XD3B w3a WADONE VDD VSS rkc_dly2 l=0.35u  $ second pair
XWAD WADB WADONE VDD VSS sg13g2_inv_1  $
XWA WA WLS WADB VDD VSS sg13g2_and2_1  $ assist window
XWAT WAT WA AL3B VDD VSS sg13g2_and2_1  $ top half (A3 = 0), 20 fF
XWAB WAB WA AL3I VDD VSS sg13g2_and2_1  $ bottom half (A3 = 1), 20 fF
XD4 WADONE WEND VDD VSS rkc_dly2 l=0.2u  $ node to 90% after the rails return
XWOK WOK WEND VDD VSS sg13g2_inv_1  $
XWNX ACTW PRESL WOK WENX VDD VSS rkc_nand3 wn=3u wp=3u  $ WEN gate: write, PRE low, not ended
XWEN WENX WEN VDD VSS rkc_bigs wn=3u wp=20u  $ 260 fF (16 write drivers): 20 um stacked pMOS, WEN up with the word line
XD5 WEND WREND VDD VSS rkc_dly2 l=0.2u  $ word line down before PRE rises
* --- end of access and DONE
XEQB ENDQB ENDR WREND VDD VSS sg13g2_nor2_1  $
XEQ ENDQ ENDQB VDD VSS sg13g2_inv_1  $
XDN ENDQB DONEB DONE VDD VSS rkc_nand2 wn=0.6u wpa=0.6u wpb=0.3u  $ DONE set by the end of the access
XDNB DONE CLK DONEB VDD VSS rkc_nand2 wn=0.6u wpa=0.6u wpb=0.6u  $ cleared while CLK is low
.ends rk_ctrlf
