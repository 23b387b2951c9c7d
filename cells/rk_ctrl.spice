* rk_ctrl: input latches and the self-timed access cycle of the Rakel-Halfline macro (hand-written).
* Third cut (short control path, fast sense start, lean idle); status and figures in docs/blocks/rk_ctrl.md.
* Ports: CLK ME WE A0 A1 A2 A3 TSE SE (in, VDD level); AL0..AL3 TSEL (latched address and test pin,
* VDD); WLEN (VDD); PRE ISO SAE (VPP); WEN OLE (VDD); WAT WAB (write assist, VDD); LCK (VDD);
* HE (VDD: the write drivers' header rk_wdhdr on while the macro is enabled or an access runs);
* RWL (in, VPP level: rk_rowdec's replica word line, the same net that drives rk_replica); VDD VPP VSS.
* Why RWL is a port: the write's word-line pulse and assist window are timed from the word line
* itself (RWL rises within 50 ps of a WL), not from a VDD delay chain started at PRE.
*
* Cycle (edges named as in docs/blocks/rk_ctrl.md):
*  idle  CLK low, ACT = 0: LCK = 0, the seven input latches (rkc_dlat, TSE's rk_dlat) are open; PRE = ISO = VPP,
*        WLEN = SAE = WEN = OLE = WAT = WAB = 0, WLB = 0. EN = MEL and not DONE is settled while CLK
*        is low. CLK itself drives only PRE's stack, one inverter and the no-op reset (its pin is a kit
*        buf_1's); CLKD (CLK through two inverters) drives the ME latch, SETB, LCK and DONE.
*  start CLK rises with EN = 1: PRE falls at once through an nMOS stack gated by CLK and EN (stage 1,
*        R12: VDD gate drive on a VPP line). WLEN = NOR(PRE, WLB) has its series pMOS gated by PRE
*        itself, so WLEN rises only once PRE is sensed low (stage 2): one sensed edge; PRE is below
*        5 mV when RWL reaches 10%. In parallel SETB = NAND(CLKD, EN) sets the access latch ACT,
*        which holds PRE down after CLK falls; ACT latched sets DONE, which takes EN (and PRE's CLK
*        branch) away: one access an edge. LCK = CLKD or ACT closes the latches to the access's end.
*        PRESL (PRE sensed low, with WLEN) starts WEN, WAT/WAB, the read split and the write timer.
*  read  SE rises: SAEB_H falls (VPP NAND of SE and RDACT), SAE rises (VPP inverter), ISO falls
*        from SAE (1.2 V of gate drive), so SE carries one stack only. SAS (SAEB_H sensed low) and
*        NAND(SAS, ENDRB) give OLE through its driver: SAE -> OLE near the sense amplifier's
*        resolve. ENDRB, SAS through a pair whose rise is slow, ends OLE (its width: rk_dout's
*        OLE -> Q); ENDR pulls ACT down directly: PRE rises, RDACT falls, SAE falls, ISO rises.
*  write ISO falls with ACTW (ACT and WE). WAT or WAB (by AL3, SELT/SELB settled before the edge)
*        rises from PRESL (with the word line). The write timer node WX (held at VDD while PRE is
*        high) is discharged from RWL's rise by one nMOS whose gate is RWL at VPP (enabled by WE
*        latched); WEND (WX sensed) ends WAT/WAB in three gates and, delayed by one slow pair
*        (WENDD), the word line through WLOK, WLB and WLEN: the rails are back with it still up.
*        WREND = WEND, RWL low (the word line is down) and ACTW: WEN falls and ACT is pulled down
*        directly; PRE and ISO rise.
*  DONE  set once ACT is latched, cleared while CLK is low and ACT is low.
*  no-op CLK rises with MEL = 0: a two-nMOS stack (CLK, MELB) pulls ACT down whatever its state
*        (also the power-up reset); EN = 0 keeps PRE's CLK branch off. After the supply ramp a
*        small always-on sink and the high trip of ACT's feedback inverter leave ACT at 0, so no
*        access runs before the first edge (ctrl_powerup).
* Leakage (idle, ff 0.85 V 85 C; kit survey at W = 1 um: an off nMOS 1.4 nA/um at L 0.13 and 4.1 at
*  L 0.2, an off pMOS 3.0 nA/um at L 0.13, 0.9 at L 0.2, 0.44 at L 0.35; drive at ss 0 C 0.75 V:
*  nMOS 41 uA/um at L 0.13 and 58 at L 0.2, pMOS 24 uA/um at L 0.13 and 18.5 at L 0.2): pMOS that
*  idle off have L 0.2 or more where their edge allows; nMOS stay at L 0.13 where they idle off
*  (longer leaks more) and are narrow or stacked; L 0.2 nMOS only on timed inputs in a stack
*  (CLK, SE). VPP lines pulled low by stacked nMOS, VPP pull-ups that idle off stacked. WEN's 24 um
*  pull-up has its gate at VPP in idle (WENX from rkc_hnand3). Idle with ME = 0 (ctrl_hold_long.sp, ff,
*  settled over 2-3 us): the largest remaining shares are the drivers whose edge is timed (WAT, WAB,
*  OLE, AL3, WENDB, OLEB: 4-9 nA each), PRE's CLK stack (6 nA of VPP) and the six fast input latches.
*
* --- named gates of this block (own devices) ---
* rkc_inv: VDD inverter, sizes per instance; lp: the pMOS length (0.2 where it idles off)
.subckt rkc_inv A Y VDD VSS wn=0.3u wp=0.6u lp=0.13u ngn=1 ngp=1
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}  $ pull-down, size per instance
XP Y A VDD VDD sg13_lv_pmos w={wp} l={lp} ng={ngp}  $ pull-up, size per instance
.ends rkc_inv
* rkc_nand2: VDD NAND2; A's pMOS sized apart (the input whose fall must be fast)
.subckt rkc_nand2 A B Y VDD VSS wn=0.6u wpa=0.6u wpb=0.3u lp=0.13u
XNA Y A nn VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ stack device, A
XNB nn B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ stack device, B
XPA Y A VDD VDD sg13_lv_pmos w={wpa} l={lp} ng=1  $ pull-up on A
XPB Y B VDD VDD sg13_lv_pmos w={wpb} l={lp} ng=1  $ pull-up on B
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
* rkc_hnand3: NAND3 whose output idles high at VPP, inputs at VDD level (WENX): the driver pMOS it
* feeds (WEN's 24/0.2 um, off while WEN idles low) then sits with its gate 0.35-0.45 V above its source
* and leaks next to nothing (17 nA at ff with its gate at VDD). A pull-up from VPP with its gate at VDD
* is nearly off (as in rkc_hpre): a small current while the output is pulled low in a write; in idle
* a low input holds the output at VPP. Such a pull-up conducts as soon as its input dips below VDD
* (its trip is near VDD, not mid-rail), so the gate ends its output's low pulse early: kept off the
* write-assist gates (WATB/WABB), where it ended WA 0.25-0.45 ns early at ss.
.subckt rkc_hnand3 A B C Y VPP VSS wna=0.9u wnb=0.9u wnc=0.9u wp=0.3u
XNA Y A n1 VSS sg13_lv_nmos w={wna} l=0.13u ng=1  $ stack device, A (the edge)
XNB n1 B n2 VSS sg13_lv_nmos w={wnb} l=0.13u ng=1  $ stack device, B (a level)
XNC n2 C VSS VSS sg13_lv_nmos w={wnc} l=0.13u ng=1  $ stack device, C (a level)
XPA Y A VPP VPP sg13_lv_pmos w={wp} l=0.13u ng=1  $ pull-up on A (on in idle: A idles low)
XPB Y B VPP VPP sg13_lv_pmos w={wp} l=0.13u ng=1  $ pull-up on B
XPC Y C VPP VPP sg13_lv_pmos w={wp} l=0.13u ng=1  $ pull-up on C (the end: full 1.2 V of drive when C falls)
.ends rkc_hnand3
* rkc_nor2: VDD NOR2, the rising output timed (series pMOS wide)
.subckt rkc_nor2 A B Y VDD VSS wn=0.6u wp=2u lp=0.13u
XPB pb B VDD VDD sg13_lv_pmos w={wp} l={lp} ng=1  $ series pull-up, B (the level) at the rail
XPA Y A pb VDD sg13_lv_pmos w={wp} l={lp} ng=1  $ series pull-up, A (the edge) at the output
XNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ pull-down on A
XNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ pull-down on B
.ends rkc_nor2
* rkc_nor3: VDD NOR3 whose rising output is timed: three series pMOS
.subckt rkc_nor3 A B C Y VDD VSS wn=0.6u wp=2u
XPC pc C VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1  $ series pull-up, C at the rail
XPB pb B pc VDD sg13_lv_pmos w={wp} l=0.13u ng=1  $ series pull-up, B
XPA Y A pb VDD sg13_lv_pmos w={wp} l=0.13u ng=1  $ series pull-up, A (the late input) at the output
XNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ pull-down on A
XNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ pull-down on B
XNC Y C VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ pull-down on C
.ends rkc_nor3
* rkc_a21oi: Y = NOT(A.B + C), small (WLOK: SE.read or WEND ends the word line)
.subckt rkc_a21oi A B C Y VDD VSS wn=0.5u wp=1u wpa=1u
XNA Y A na VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ A.B term, A (SE) at the output
XNB na B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ A.B term
XNC Y C VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ C term
XPA p1 A VDD VDD sg13_lv_pmos w={wpa} l=0.13u ng=1  $ pull-up on A, parallel with B's
XPB p1 B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1  $ pull-up on B (on in idle: no leakage role)
XPC Y C p1 VDD sg13_lv_pmos w={wp} l=0.13u ng=1  $ series pull-up on C (on in idle)
.ends rkc_a21oi
* rkc_nor2p: Y = NOR(P, B) where P is a VPP-level line (PRE, SAEB_H): the pMOS on P is off (gate above
* its source) while P is high and conducts only once P is below VDD - |Vtp|: the sensed edge
.subckt rkc_nor2p P B Y VDD VSS wn=0.3u wnb=0.6u wp=2u
XPP np P VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=2  $ series pMOS on P, at the rail (idle off, gate at VPP: no leakage)
XPB Y B np VDD sg13_lv_pmos w={wp} l=0.13u ng=2  $ series pMOS on B (already low when P falls)
XNP Y P VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ holds Y low while P is high; narrow, so it fights the sensed rise little
XNB Y B VSS VSS sg13_lv_nmos w={wnb} l=0.13u ng=1  $ pulls Y low when B rises (the end)
.ends rkc_nor2p
* rkc_nor3p: Y = NOR(P, B, H), rkc_nor2p with a third series pMOS on H, a level that is low before the
* edge in a read (no cost there but the series device) and falls in a write once WEN is up
.subckt rkc_nor3p P B H Y VDD VSS wn=0.3u wnb=0.6u wnh=0.3u wp=2u
XPP np P VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=2  $ series pMOS on P, at the rail (idle off, gate at VPP: no leakage)
XPH nh H np VDD sg13_lv_pmos w={wp} l=0.13u ng=2  $ series pMOS on H (on before the edge in a read)
XPB Y B nh VDD sg13_lv_pmos w={wp} l=0.13u ng=2  $ series pMOS on B (already low when P falls)
XNP Y P VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ holds Y low while P is high; narrow, so it fights the sensed rise little
XNB Y B VSS VSS sg13_lv_nmos w={wnb} l=0.13u ng=1  $ pulls Y low when B rises (the end)
XNH Y H VSS VSS sg13_lv_nmos w={wnh} l=0.13u ng=1  $ holds Y low in a write until WEN is up
.ends rkc_nor3p
* rkc_hpre: PRE = NOT(C.E + A) at VPP with VDD-level inputs: the CLK branch (C = CLK, E = EN, settled
* before the edge) starts the fall, the ACT branch holds PRE down for the rest of the access.
* Pull-up: A's pMOS at the rail in series with C's and E's in parallel; with an input at VDD a pMOS
* from VPP sees only VPP - VDD (nearly off): a small current while PRE is low, none in idle.
.subckt rkc_hpre C E A Y VPP VSS wnc=6u wne=10u wna=2u wpa=4u wpe=4u
XNC Y C n1 VSS sg13_lv_nmos w={wnc} l=0.2u ng=4  $ CLK, at the output: n1 sits at VSS (EN on), so it has CLK's whole gate drive from the first instant
*   (with EN on top, n1 idled at 0.4-0.5 V and the EN device started nearly off: 0.1 ns lost at ss); L 0.2: a lower threshold and
*   40% more current at 0.75 V of gate (kit survey), so it conducts earlier on CLK's slow rise
XNE n1 E VSS VSS sg13_lv_nmos w={wne} l=0.13u ng=4  $ EN, a level (on before the edge), at the rail; wide, it loads no timing input
XNA1 Y A na VSS sg13_lv_nmos w={wna} l=0.13u ng=1  $ ACT stack: holds PRE low after the CLK branch lets go
XNA2 na A VSS VSS sg13_lv_nmos w={wna} l=0.13u ng=1  $ second of the stack (1.2 V across it in idle)
XPA pa A VPP VPP sg13_lv_pmos w={wpa} l=0.13u ng=2  $ pull-up on ACT, at the rail: PRE's return at the access's end
XPE Y E pa VPP sg13_lv_pmos w={wpe} l=0.13u ng=2  $ pull-up on EN (EN is low at the end: DONE)
XPC Y C pa VPP sg13_lv_pmos w=1u l=0.13u ng=1  $ pull-up on CLK: holds PRE in idle with EN high (ME = 1), and returns it when an access ends after CLK has fallen (EN is high again then)
.ends rkc_hpre
* rkc_hnand2: VPP NAND2 with VDD-level inputs (SAEB_H): parallel pMOS from VPP, nMOS stack
.subckt rkc_hnand2 A B Y VPP VSS wn=2u wnb=2u wp=0.6u la=0.13u
XPA Y A VPP VPP sg13_lv_pmos w={wp} l=0.13u ng=1  $ pull-up on A, on in idle
XPB Y B VPP VPP sg13_lv_pmos w={wp} l=0.13u ng=1  $ pull-up on B
XNA Y A nn VSS sg13_lv_nmos w={wn} l={la} ng=2  $ stack device, A = SE (the edge), at the output
XNB nn B VSS VSS sg13_lv_nmos w={wnb} l=0.13u ng=2  $ stack device, B (a level): wider, it loads no timing input
.ends rkc_hnand2
* rkc_hiso: ISO = NOT(S + W) at VPP; S = SAE (VPP level: its pMOS is fully off while SAE is up, its
* nMOS has 1.2 V of drive), W = ACTW (VDD level: its pMOS from VPP is nearly off while W is up, a small
* current during a write only). Both pull-downs stacked (idle off with 1.2 V across them).
.subckt rkc_hiso S W Y VPP VSS wn=2u wnw=1u wp=2u
XPW pw W VPP VPP sg13_lv_pmos w={wp} l=0.13u ng=2  $ series pull-up on W, at the rail
XPS Y S pw VPP sg13_lv_pmos w={wp} l=0.13u ng=2  $ series pull-up on S: ISO's return at the access's end
XNS1 Y S ns VSS sg13_lv_nmos w={wn} l=0.13u ng=2  $ S = SAE, at the output: the read's ISO fall
XNS2 ns S VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=2  $ second of the stack
XNW1 Y W nw VSS sg13_lv_nmos w={wnw} l=0.13u ng=1  $ W stack (the write's ISO fall is not critical)
XNW2 nw W VSS VSS sg13_lv_nmos w={wnw} l=0.13u ng=1  $ second of the stack
.ends rkc_hiso
* rkc_vinv: VPP inverter with a VPP-level input (SAE); the pMOS, off in idle, stacked
.subckt rkc_vinv A Y VPP VSS wn=1u wp=3u
XP1 Y A np VPP sg13_lv_pmos w={wp} l=0.13u ng=2  $ pull-up, stacked (idle off with 1.2 V across)
XP2 np A VPP VPP sg13_lv_pmos w={wp} l=0.13u ng=2  $ second of the stack
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ pull-down, on in idle
.ends rkc_vinv
* rkc_bigs: driver with a stacked pMOS (LCK: idles low, the pull-up off with VDD across)
.subckt rkc_bigs A Y VDD VSS wn=2u wp=8u lp=0.2u ngp=4
XP1 Y A np VDD sg13_lv_pmos w={wp} l={lp} ng={ngp}  $ pull-up, stacked for leakage
XP2 np A VDD VDD sg13_lv_pmos w={wp} l={lp} ng={ngp}  $ second of the stack
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=2  $ pull-down, on in idle
.ends rkc_bigs

* rkc_dlat: the controller's input latch (ME, WE, A0..A3; TSE uses rk_dlat): rk_dlat's circuit with its fast sizes
* (rk_dlat itself, the column data latch, trades speed for hold current: its data has until WEN).
* The address latches pass A on the read after a write at ss (the write ends about 7.5 ns after CLK),
* so their D -> DL sets CLK -> WL there; sizes and reasons as first drawn for rk_dlat:
.subckt rkc_dlat D LCK DL VDD VSS
* --- local LCK inverter (idles with LCK low: its nMOS pair, the off side, is stacked; its pMOS is on)
XMCN1 LCKB LCK ncn VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ stacked for leakage; 0.3 um: LCKB falls within a gate of LCK rising at ss
XMCN2 ncn  LCK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ second of the stack
XMCP1 LCKB LCK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ single 1 um: LCKB rises 0.1 ns after LCK falls at ss (a stacked 0.6 um pair took 0.4 ns, and the
*   controller's address latches then passed A 1.25 ns after LCK); it is on in idle, so the stack saved no hold current
* --- TG1: D -> A while LCK = 0
XT1N A LCKB D VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ pass nMOS (passes the 0), 0.3 um: set-up at ss
XT1P A LCK  D VDD sg13_lv_pmos w=0.6u l=0.13u ng=1   $ pass pMOS, 0.6 um: passes a 1 as soon as LCK falls (no wait for LCKB) at ss
* --- I1: A -> B, single devices (the latch's set-up at ss, 0 C; stacked, it passed D 2.3 ns after LCK fell)
XI1N1 B A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ single, 0.6 um: set-up at ss (a stacked 0.3 um pair took over 0.5 ns); leaks in hold, see the header
XI1P1 B A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1  $ single, 1.2 um: B rises into I3's 6 um of gate within about 0.3 ns at ss (a stacked pair took 0.8 ns; 1.5/0.2 um, a third of the leakage, loaded A and the controller's address latches passed 0.15 ns later)
* --- I2: clocked keeper B -> A, on while LCK = 1 (LCKB = 0). Not minimum-weak: it must also resolve
*     a mid-level left by power-up within a cycle at ss, 0 C (a 0.15/0.3 um keeper held A at mid-level
*     for over 15 ns); it never fights TG1, being off while the latch is open
XI2P1 A LCKB p21 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  $ clock device next to A (keeps the charge of p21 off A)
XI2P2 p21 B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1   $ data device, 0.3 um: regenerates at ss
XI2N1 A LCK n21 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ clock device
XI2N2 n21 B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ data device
* --- I3: B -> DL, the output (drives a write driver's data gates or a row-decoder input, 10-15 fF), stacked 2+2
XI3N1 DL B n31 VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ 1 um each, stacked: 15 fF within about 0.3 ns at ss
XI3N2 n31 B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ second of the stack
XI3P1 DL B p31 VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ 2 um each, stacked
XI3P2 p31 B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ second of the stack
.ends rkc_dlat

.subckt rk_ctrl CLK ME WE A0 A1 A2 A3 TSE SE AL0 AL1 AL2 AL3 TSEL WLEN PRE ISO SAE WEN OLE WAT WAB LCK HE RWL VDD VPP VSS
* --- input latches, transparent while LCK = 0 (decode and set-up before the edge)
XLME ME  CLKD MEL  VDD VSS rkc_dlat  $ ME: used only while CLK is high (start and no-op reset), so it is closed by CLK (CLKD) alone:
*   after power-up it is open while CLK is low whatever ACT holds, and the first ME=0 edge resets ACT
XLWE WE  LCK WEL  VDD VSS rkc_dlat  $ WE: read or write for the whole access
XLA0 A0  LCK AL0  VDD VSS rkc_dlat  $ drives the decoder's predecode gates directly (about 10 fF)
XLA1 A1  LCK AL1  VDD VSS rkc_dlat  $ same
XLA2 A2  LCK AL2  VDD VSS rkc_dlat  $ same
XLA3 A3  LCK AL3I VDD VSS rkc_dlat  $ buffered below: AL3 carries about 90 fF
XLTS TSE LCK TSEL VDD VSS rk_dlat  $ drives the replica's test switch (about 5 fF); the column latch (slow, 1.1 nA against 3.6): TSEL is used only from SE, 3 ns after CLK
XBA3A AL3I AL3B VDD VSS rkc_inv wn=2u wp=3u lp=0.2u  $ AL3 predriver (also the assist's half select)
XBA3B AL3B AL3 VDD VSS rkc_inv wn=4u wp=10u lp=0.2u ngn=2 ngp=4  $ AL3 driver, 90 fF within the set-up time; L 0.2 pMOS (a stacked 6/0.2 um pair took 2 ns at ss after the latch passed)
* --- LCK = CLK or ACT: closes the latches at the edge, keeps them closed to the access's end
XLCKB CLKD ACT LCKB VDD VSS rkc_nor2 wn=0.6u wp=5u  $ NOR from ACT itself; 0.6 um nMOS (both idle off): LCK's rise only has to beat CLK's fall
XLCKD LCKB LCK VDD VSS rkc_bigs wn=6u wp=4u ngp=2  $ LCK driver: 7 latches here and 16 column latches (about 45 fF); stacked pMOS (idles off)
* --- start: EN settled while CLK is low; PRE falls from CLK itself; ACT latches the access
XIME MEL MELB VDD VSS rkc_inv wn=1u wp=1u lp=0.2u  $ for the no-op reset and EN (levels)
XIWE WEL WELB VDD VSS rkc_inv wn=1u wp=2u lp=0.2u  $ read select (a level); 1 um nMOS: WELB falls before a write that follows a read (0.3 um: late at ss, and the write's WLEN rose before WEN); 2 um pMOS (on in idle with WE = 0): after a write WELB must rise before the next read's edge, since WH = NOR(WELB, WEN) holds that read's WLEN while WELB is low and WEN has already fallen (0.6 um: WELB rose 1 ns after a read's edge at ss and WLEN waited for it)
XEN MELB DONEX EN VDD VSS rkc_nor2 wn=1u wp=4u lp=0.2u  $ EN = MEL and not DONE; falls after the start and takes PRE's CLK branch and SETB away
XCKB CLK CLKB VDD VSS rkc_inv wn=0.8u wp=1.2u lp=0.13u  $ CLK's only other load: the pin is driven by a kit buf_1 (1.1 um pMOS), so CLK carries PRE's stack and this
XCKD CLKB CLKD VDD VSS rkc_inv wn=1.5u wp=3u lp=0.2u  $ CLKD: the ME latch, SETB, LCK and DONE gates (about 12 um), two stages late: none of them is on the path to WLEN
XPRE CLK EN ACT PRE VPP VSS rkc_hpre wnc=7u wne=12u wna=1u wpa=4u wpe=2u  $ stage 1: PRE (30 fF and about 20 fF of its own gates and drains) from CLK itself; 7/0.2 um on CLK (the pin is a kit buf_1's: more gate slows CLK's own edge);
*   the ACT stack only holds PRE low (the fall is CLK's), against a pull-up with VPP - VDD of drive: 1 um pairs (2 um leaked 2.3 nA of VPP in idle)
XWLEN PRE WLB WH WLEN VDD VSS rkc_nor3p wn=0.3u wnb=1u wnh=0.3u wp=7u  $ stage 2: 7 um series pMOS (three: 5 um as a pair before WH) into the decoder's 8 fF and 10 fF of wire; 0.3 um on PRE (only holds WLEN in idle)
XWH WELB WEN WH VDD VSS rkc_nor2 wn=1u wp=1u lp=0.2u  $ WH = write and WEN not yet up: a write's word line waits for WEN (its lines need about 0.7 ns at ss 0 C) and for the half's rails (WA rises with WEN; the shift takes about 0.85 ns); a read sees WH low from before the edge
XSET CLKD EN SETB VDD VSS rkc_nand2 wn=1u wpa=2u wpb=0.6u lp=0.13u  $ sets ACT (not on the path to WLEN); 1 um: one off nMOS in idle with ME = 1; 2 um on CLKD: SETB follows VDD up during the supply ramp, so ACT's 4 um pull-up stays off (with 0.6/0.2 um ACT came up set and ran an access before the first edge)
XACT SETB ACTN ACT VDD VSS rkc_nand2 wn=2u wpa=4u wpb=0.3u lp=0.2u  $ ACT, about 30 fF (PRE's hold stack, LCK's NOR, the write split, DONE); idles off: L 0.2
XACN ACT ACTN VDD VSS rkc_inv wn=0.3u wp=2u lp=0.13u  $ latch feedback (ACT is set by SETB and reset by one nMOS from the no-op reset or either end); its trip is high (2 um p, 0.3 um n): an ACT left at mid-level by the supply ramp resolves to 0 (with 0.6/1.2 um it resolved to 1 and ran an access before the first edge)
XHE MELB ACTN HE VDD VSS rkc_nand2 wn=0.3u wpa=0.6u wpb=0.6u lp=0.2u  $ HE = MEL or ACT: the write header rk_wdhdr is on while ME is latched high (from the set-up before the edge) and through an access; off only in hold (ME = 0, ACT = 0), so VDW is at VDD before any pull-up turns on, also after power-up or a long hold (from WEN the header came on 1.2 ns after it at ss, after the pull-ups). A level (one edge per ME change): small; idles with both pMOS off, L 0.2
XACRC ACT CLK acr VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ no-op edge (CLK with MEL = 0, also the power-up reset): pulls ACT down directly from CLK
*   (through CLKD and a NAND feedback a short power-up pulse left ACT at mid-level for 5 ns after the ramp at ss)
XACRM acr MELB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1  $ second of the stack: MELB, a level settled while CLK is low
XACL ACT VDD VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1  $ power-up bias: a small always-on sink (under 1 uA) that tips an ACT left at mid-level by the supply ramp to 0
*   (the latch holds ACT = 1 against it during an access through its 0.3 um pull-up; in idle ACT = 0 and it carries nothing)
XACRW ACT WREND VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2  $ end of a write resets ACT directly (SETB is high by then); WEN has ended with WA (XWNX on WENDB) about 2 ns before,
*   so PRE and the equalizer rise with the drivers already off (a stack that also waited for WEN sensed low made ACT's fall and the latches' reopening later at ss in the
*   macro: AL3 then reached the decoder with the next read's WLEN and a second word line fired, docs/failures.md 80)
XACRR ACT ENDR VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2  $ end of a read, the same; ACT (about 35 fF) falls within 0.2 ns of ENDR at ss
* --- WLB: high only while the word line must end (SE in a read, WEND in a write); low from idle on
XWLOK SE WELB WEND WLOK VDD VSS rkc_a21oi wn=0.4u wp=1.5u wpa=0.6u  $ WLOK = not (SE.read + WEND); WEND ends WAT/WAB in three gates and the word line in four and the decoder, so the rails are back with it still up (about 0.8 ns at ss; a slow pair here kept the word line up 1.8 ns after WA at ss and the write ran to 8.8 ns); small gates on SE (its load); 1.5 um pull-ups: WLOK recovers within the flush after a write
XWLB WLOK WLB VDD VSS rkc_inv wn=0.6u wp=2u lp=0.2u  $ WLB into WLEN's NOR; idles low (pMOS off, L 0.2), so WLEN waits for PRE alone (as NAND(ACT, WLOK) it was a third stage)
* --- read/write split of ACT
XAWB ACT WEL ACTWB VDD VSS rkc_nand2 wn=1.5u wpa=2u wpb=0.6u  $ write access, from ACT (ISO's write fall, the timer, WREND): one stage from ACT's fall at the end (from PRE sensed high the timer's reset took 3 ns at ss and the next access's WLEN waited)
XAW ACTWB ACTW VDD VSS rkc_inv wn=2u wp=2u lp=0.35u  $ drives ISO's W stack (the write's ISO fall, not timed); L 0.35 pMOS (idles off: 1.5 nA at L 0.2)
XARB PRESL WELB RDACTB VDD VSS rkc_nand2 wn=0.6u wpa=0.6u wpb=0.6u lp=0.2u  $ read access: PRE sensed low and not WE (a level long before SE)
XAR RDACTB RDACT VDD VSS rkc_inv wn=0.6u wp=1.5u lp=0.35u  $ RDACT: SAEB_H's stack, up about 2.5 ns before SE at ss; L 0.35 pMOS (idles off: 1.2 nA at L 0.2)
* --- ISO and SAE, both straight from SE in parallel (one gate each to their VPP line)
XISO SAE ACTW ISO VPP VSS rkc_hiso wn=4u wnw=1u wp=2u  $ 40 fF: a 4 um stack on SAE (1.2 V of gate drive), so SE carries only SAE's first stage; 1 um on ACTW (the write's fall, not timed; idles off with VPP across)
XSAB SE RDACT SAEBH VPP VSS rkc_hnand2 wn=4u wnb=8u wp=0.3u la=0.2u  $ SAE's first stage: 4 um on SE (SE comes from a 1.2 um pMOS: its own edge is the first cost; L 0.2: lower threshold, it conducts earlier on SE's slow rise), 8 um on RDACT; 0.3 um pull-ups fight little (gate at VDD)
XSAE SAEBH SAE VPP VSS rkc_vinv wn=1u wp=5u  $ 55 fF (16 rk_sad inputs and wire), stacked 5 um pMOS at full VPP drive
* --- OLE: SAEB_H sensed low (SAS) and not ENDR, one NAND and the driver (a sensed NOR on SAEB_H loaded SAE's first stage)
XSD1 SAS SASB VDD VSS rkc_inv wn=0.3u wp=0.6u  $ OLE start delay pair, first stage: SAE -> OLE past the sense amplifier's resolve at every corner (without it OLE came 0.35 ns after SAE at tt, before the latch had split, and rk_dout set Q on both values)
XSD2 SASB SASD VDD VSS rkc_inv wn=0.6u wp=1.2u  $ second stage: SASD starts OLE and the end chain
XOLN SASD ENDRB OLEB VDD VSS rkc_nand2 wn=3u wpa=1.5u wpb=1.5u  $ OLE = SAS and not end: SAEB_H sensed (SAS) then this gate and the driver, SAE -> OLE about the sense amplifier's resolve
XOLD OLEB OLE VDD VSS rkc_inv wn=4u wp=8u lp=0.2u ngn=2 ngp=4  $ OLE driver: 16 rk_dout and 48 um of wire (about 100 fF); L 0.2 pMOS (idles off)
* --- ENDR: SAS, one fast stage, one stage whose rise is slow (long pMOS), two inverters
XSAS SAEBH SAS VDD VSS rkc_inv wn=0.6u wp=2.5u  $ senses SAEB_H falling (its pMOS gate at VPP is off in idle): starts OLE and the end
XE1 SASD E1 VDD VSS rkc_inv wn=0.3u wp=0.3u lp=0.2u  $ fast fall; flushes the next stage at the end
XE2 E1 E2 VDD VSS rkc_inv wn=0.3u wp=0.8u lp=0.6u  $ the OLE width: slow rise through a long pMOS (idles off), fast fall (flush); L 0.6: at L 0.2 OLE was 0.64 ns wide at tt and rk_dout's reset left Q at 0.29 V, which its keeper pulled back to 1
XE3 E2 ENDRB VDD VSS rkc_inv wn=0.6u wp=1u lp=0.2u  $ ENDRB: ends OLE (the NAND) and drives ENDR
XE4 ENDRB ENDR VDD VSS rkc_inv wn=1u wp=2u lp=0.2u  $ ENDR: ACT's direct reset (about 6 fF)
* --- write: assist and word-line length, timed from the word line itself (RWL, sensed)
XPSL PRE PRESL VDD VSS rkc_inv wn=0.4u wp=2.5u  $ PRE sensed low (pMOS gate at VPP: off while PRE is high), with WLEN; starts WEN, WAT/WAB and the split
XWTP WX PRESL VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1  $ resets WX while PRE is high; off from PRE sensed low (with WLEN), before RWL rises
XWTA WX RWL wx1 VSS sg13_lv_nmos w=0.3u l=0.4u ng=1  $ the timing current: RWL at VPP (tracks the cell's access device, not VDD); 0.3/0.4 um: WA falls about 1.5 ns after the word line's rise at ss 0 C, after the slowest cell's assisted flip (with L 3 um: 3.05 ns, and the write's 90% point waited for it); at 0.5 um the 1.5 ns word line (tt) ended before the 16-column WEN had lifted the line
XWTB wx1 WEL VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ write only (WE latched, a level: through ACTW the timer started 1.15 ns after RWL at ss); wide, so XWTA alone sets the rate
XWTK WX WEND wx1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ keeper: holds WX low once the word line is down
XWEI WX WEND VDD VSS rkc_inv wn=0.6u wp=2u lp=0.2u  $ senses WX: WEND ends the word line (WLOK); its trip sets the write pulse (WX falls slowly): 1.5/0.2 um pMOS, the strength of the former 1.2/0.13 at a third of the idle leakage
XWEB WEND WENDB VDD VSS rkc_inv wn=3u wp=2u lp=0.13u  $ WENDB: ends WAT/WAB (two NAND3) and feeds WREND, about 20 fF (0.3 um took 1 ns at ss)
XSLT WELB AL3I SELT VDD VSS rkc_nor2 wn=0.3u wp=0.6u lp=0.2u  $ write of the top half (WE and not A3), settled before the edge
XSLB WELB AL3B SELB VDD VSS rkc_nor2 wn=0.3u wp=0.6u lp=0.2u  $ write of the bottom half
XWTB1 PRESL SELT WENDB WATB VDD VSS rkc_nand3 wn=4u wp=6u  $ top half: from PRE sensed low (with WLEN) to WEND (WX sensed; through WX itself the NAND's low trip ended WAT 1.2 ns after WEND at ss)
XWTB2 WATB WAT VDD VSS rkc_inv wn=4u wp=8u lp=0.25u ngn=2 ngp=4  $ WAT: one rk_railsw (40 fF of gate, its GD node's Miller) and 50 um of wire (10 fF): up 1.6-1.8 ns before the word line at ss 0 C; L 0.25 pMOS (idles off: 4.3 nA, 6.1 at L 0.2;
*   a stacked 8/0.2 um pair brought WAB's lead at ss from 1.24 to 0.74 ns, under the 0.85 the column write needs)
XWBB1 PRESL SELB WENDB WABB VDD VSS rkc_nand3 wn=4u wp=6u  $ bottom half
XWBB2 WABB WAB VDD VSS rkc_inv wn=4u wp=8u lp=0.25u ngn=2 ngp=4  $ WAB, the same
XWRE WENDB RWL ACTWB WREND VDD VSS rkc_nor3 wn=1u wp=2u  $ write done: WEND and the word line down (RWL's pMOS, gate at VPP, conducts only once RWL is low)
XWNX PRESL WEL WENDB WENX VPP VSS rkc_hnand3 wna=8u wnb=4u wnc=8u wp=2u  $ WEN gate: PRE low (the edge), write, timer not yet run out: WEN ends with WAT/WAB (WENDB), before the word line
*   falls; the line then floats at its written value (PRE still low) until the word line is down, and PRE rises about 2 ns after WEN. WENDB stays low until WX is reset
*   (PRE sensed high), so WEN cannot come back. (WEN ended from WREND, a pulse that ends with ACT: WEN fell after PRE had risen, about 1 ns at tt, and the equalizer
*   shorted the driven pair, about 0.9 pC a write; at ss a read after a write found its lines unequalized, docs/failures.md 73.) WENX idles at VPP, so WEN's 24 um pMOS is off hard
*   in hold (about 17 nA less VDD at ff than with its gate at VDD); 8 um on PRESL and WENDB so WENX falls from 1.2 V as fast as it did from VDD with 4 um (with 4 um: CLK -> WEN 0.4 ns later
*   at ss); WEL's device stays 4 um (WEL is a latch output: 8 um on it made the WE latch pass 0.2 ns later); 2 um pull-ups (on in idle: no hold cost) raise WENX into XWEN's gates
*   at the write's end with 1.2 V of drive (0.3 um left WEN's fall about 0.85 ns before the next edge at ss)
XWEN WENX WEN VDD VSS rkc_inv wn=10u wp=24u lp=0.2u ngn=4 ngp=8  $ about 600 fF (16 write drivers): one 24/0.2 um pMOS drives as a stacked 40/0.2 um pair with 30% of its gate on WENX and no slow inner node;
*   nMOS 10 um (on in idle, no hold cost; gate at VPP once the write ends, so it drives as about 15 um would from VDD; 20 um slowed WEN's rise 0.2 ns through WENX's load): WEN falls within about 0.5 ns at ss, so the drivers let go of the lines before PRE's precharge (6 um took
*   about 1.5 ns and PRE rose into driven lines: a read after a write at ss found them unequalized). WH's race with the WE latch that this opens is closed at XIWE
* --- DONE
XDN ACTN DONEB DONE VDD VSS rkc_nand2 wn=0.6u wpa=0.6u wpb=0.3u lp=0.2u  $ DONE set once ACT is latched (ACTN low)
XDNB DONE CLKD DONEB VDD VSS rkc_nand2 wn=0.6u wpa=0.6u wpb=0.6u  $ cleared while CLK is low and the access is over: one access per CLK edge
XDN2 DONEB DONEX VDD VSS rkc_inv wn=0.3u wp=0.6u lp=0.2u  $ DONE while CLK is high
.ends rk_ctrl
