* rk_ctrl: input latches and the self-timed access cycle of the macro
* Third cut (short control path, fast sense start, lean idle). CLK starts PRE's fall and the word
* line waits for PRE sensed low; a read ends from SE, a write from the written half's write replica
* (rk_wrep: its WDT or WDB ends WA and pulls WX low). Ports, cycle, hold survey and the sizes tried: doc/blocks/rk_ctrl.md.
*
* --- named gates of this block (own devices) ---
* rkc_inv: VDD inverter, sizes per instance; lp: the pMOS length (0.2 where it idles off)
.subckt rkc_inv A Y VDD VSS wn=0.3u wp=0.6u lp=0.13u ngn=1 ngp=1
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}  $ pull-down, size per instance
XP Y A VDD VDD sg13_lv_pmos w={wp} l={lp} ng={ngp}  $ pull-up, size per instance
.ends rkc_inv
* rkc_invsn: VDD inverter with its nMOS stacked (an output that idles high, falls timed)
.subckt rkc_invsn A Y VDD VSS wn=2u wp=2u lp=0.13u ngn=1 ngp=1
XN1 Y A n1 VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}  $ pull-down, stacked (off in idle)
XN2 n1 A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}  $ second of the stack
XP Y A VDD VDD sg13_lv_pmos w={wp} l={lp} ng={ngp}  $ pull-up, on in idle
.ends rkc_invsn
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
* rkc_hnand3: NAND3 with VDD-level inputs whose output idles high at VPP (WENX), so the pMOS it
* drives is off hard in idle; pull-ups from VPP with their gates at VDD are nearly off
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
* rkc_wadrv: a half's WA driver, Y = NOR(A, D): A = the NAND's start (falls), D = the write replica's
* flip (rises, ends Y in one stage); D's series pMOS small, so D carries little gate
.subckt rkc_wadrv A D Y VDD VSS wn=4u wnd=4u wp=8u lp=0.25u ngp=4 wpd=12u
XPD pd D VDD VDD sg13_lv_pmos w={wpd} l=0.13u ng=2  $ series pull-up, D (low until the flip) at the rail; wide and short, so it costs Y's rise little
XPA Y A pd VDD sg13_lv_pmos w={wp} l={lp} ng={ngp}  $ series pull-up, A (the start) at the output; idles off; as the plain driver's, so A (the NAND) carries no more gate
XNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ pull-down on A (on in idle)
XND Y D VSS VSS sg13_lv_nmos w={wnd} l=0.13u ng=1  $ pull-down on D: the write's end
.ends rkc_wadrv
* rkc_a2111oi: Y = NOT(A.B + C + D + E), small (WLOK: SE.read, WEND or either write replica's flip
* ends the word line)
.subckt rkc_a2111oi A B C D E Y VDD VSS wn=0.5u wnd=1u wp=1u wpa=1u
XNA Y A na VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ A.B term, A (SE) at the output
XNB na B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ A.B term
XNC Y C VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ C term
XND Y D VSS VSS sg13_lv_nmos w={wnd} l=0.13u ng=1  $ D term (a replica's flip)
XNE Y E VSS VSS sg13_lv_nmos w={wnd} l=0.13u ng=1  $ E term (the other replica's flip)
XPA p1 A VDD VDD sg13_lv_pmos w={wpa} l=0.13u ng=1  $ pull-up on A, parallel with B's
XPB p1 B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1  $ pull-up on B (on in idle: no leakage role)
XPD p2 D p1 VDD sg13_lv_pmos w={wp} l=0.13u ng=1  $ series pull-up on D (on in idle)
XPE p3 E p2 VDD sg13_lv_pmos w={wp} l=0.13u ng=1  $ series pull-up on E (on in idle)
XPC Y C p3 VDD sg13_lv_pmos w={wp} l=0.13u ng=1  $ series pull-up on C (on in idle)
.ends rkc_a2111oi
* rkc_nor2p: Y = NOR(P, B) where P is a VPP-level line (PRE, SAEB_H): the pMOS on P is off (gate above
* its source) while P is high and conducts only once P is below VDD - |Vtp|: the sensed edge
.subckt rkc_nor2p P B Y VDD VSS wn=0.3u wnb=0.6u wp=2u
XPP np P VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=2  $ series pMOS on P, at the rail (idle off, gate at VPP: no leakage)
XPB Y B np VDD sg13_lv_pmos w={wp} l=0.13u ng=2  $ series pMOS on B (already low when P falls)
XNP Y P VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ holds Y low while P is high; narrow, so it fights the sensed rise little
XNB Y B VSS VSS sg13_lv_nmos w={wnb} l=0.13u ng=1  $ pulls Y low when B rises (the end)
.ends rkc_nor2p
* rkc_nor3p: Y = NOR(P, B, H), rkc_nor2p with a third series pMOS on H, a level that is low before the
* edge in a read and falls in a write once WEN is up
.subckt rkc_nor3p P B H Y VDD VSS wn=0.3u wnb=0.6u wnh=0.3u wp=2u
XPP np P VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=2  $ series pMOS on P, at the rail (idle off, gate at VPP: no leakage)
XPH nh H np VDD sg13_lv_pmos w={wp} l=0.13u ng=2  $ series pMOS on H (on before the edge in a read)
XPB Y B nh VDD sg13_lv_pmos w={wp} l=0.13u ng=2  $ series pMOS on B (already low when P falls)
XNP Y P VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1  $ holds Y low while P is high; narrow, so it fights the sensed rise little
XNB Y B VSS VSS sg13_lv_nmos w={wnb} l=0.13u ng=1  $ pulls Y low when B rises (the end)
XNH Y H VSS VSS sg13_lv_nmos w={wnh} l=0.13u ng=1  $ holds Y low in a write until WEN is up
.ends rkc_nor3p
* rkc_hpre: PRE = NOT(C.E + A) at VPP with VDD-level inputs: the CLK branch (C = CLK, E = EN, settled
* before the edge) starts the fall, the ACT branch holds PRE down for the rest of the access
.subckt rkc_hpre C E A Y VPP VSS wnc=6u wne=10u wna=2u wpa=4u wpe=4u
XNC Y C n1 VSS sg13_lv_nmos w={wnc} l=0.2u ng=4  $ CLK, at the output (full gate drive at once); L 0.2 conducts earlier on CLK's slow rise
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
* rkc_hiso: ISO = NOT(S + W) at VPP; S = SAE (VPP level), W = ACTW (VDD level); both pull-downs
* stacked (idle off with 1.2 V across them)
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
* rkc_lckn: LCKA = NOR(C, A) from the CLK pin (C) and ACT (A): its fall, from C's nMOS, closes every
* input latch; A's nMOS only holds LCKN low once CLK falls in a long access; the series pMOS reopen the
* latches when both are low (not timed: the next access's set-up counts from there)
.subckt rkc_lckn C A Y VDD VSS wnc=3u lnc=0.2u wna=0.3u wpa=2u wpc=0.6u
XNC Y C VSS VSS sg13_lv_nmos w={wnc} l={lnc} ng=2  $ the close, from the pin; off in idle (single: a stack doubles CLK's gate)
XNA Y A VSS VSS sg13_lv_nmos w={wna} l=0.13u ng=1  $ holds LCKA low while ACT is high, minimum
XPA pa A VDD VDD sg13_lv_pmos w={wpa} l=0.13u ng=1  $ series pull-up, ACT at the rail (on in idle)
XPC Y C pa VDD sg13_lv_pmos w={wpc} l=0.13u ng=1  $ series pull-up, CLK at the output: small, so the pin carries little gate
.ends rkc_lckn

* rkc_dlat: the controller's input latch (ME, WE, A0..A3): rk_dlat's gated set-reset latch with fast
* sizes (the address latches pass A on the read after a write, so their D -> DL is in the set-up)
.subckt rkc_dlat D LCKN DL VDD VSS
* --- delay and split D: DB (reset side, one stage), DD (set side, two stages): the input's matched delay
XIBN DB D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ 0.3 um: the reset side's delay, slower than LCKN's fall at every corner
XIBP DB D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1  $ 0.6 um: DB rises within a stage at ss; L 0.13 for the 2 ns set-up at ss (off with D = 1: 2.3 nA at ff, 0.9 at L 0.2)
XIDN DD DB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ set side's second stage
XIDP DD DB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1  $ 0.6 um: DD rises within a stage at ss; L 0.13, the set-up
* --- gate the set and reset with LCKN (SN = not(DD.LCKN), RN = not(DB.LCKN)); LCKN's device at the output
XSN1 SN LCKN sn1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ LCKN, 0.6 um: the device the close turns off
XSN2 sn1 DD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ data, stacked
XSP1 SN LCKN VDD VDD sg13_lv_pmos w=0.3u l=0.35u ng=1  $ releases SN on the close (not timed), minimum, L 0.35 (off in idle)
XSP2 SN DD VDD VDD sg13_lv_pmos w=0.4u l=0.2u ng=1  $ releases SN when D falls; L 0.2
XRN1 RN LCKN rn1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ LCKN, 0.6 um, as the set side
XRN2 rn1 DB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ data, stacked
XRP1 RN LCKN VDD VDD sg13_lv_pmos w=0.3u l=0.35u ng=1  $ releases RN on the close, minimum, L 0.35 (off in idle)
XRP2 RN DB VDD VDD sg13_lv_pmos w=0.4u l=0.2u ng=1  $ releases RN when D rises; L 0.2
* --- keep: NAND pair DL = not(SN.DLB), DLB = not(RN.DL); DL drives the decoder's predecode gates (about 10 fF)
XQN1 DL SN q1 VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ stack 1 um: DL (10 fF) falls within about 0.3 ns at ss
XQN2 q1 DLB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ second of the stack
XQP1 DL SN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1  $ sets DL: 1.2 um into 10 fF; L 0.13, the set-up (off while DL is low: 4.6 nA at ff, 1.7 at L 0.2)
XQP2 DL DLB VDD VDD sg13_lv_pmos w=0.3u l=0.35u ng=1  $ keeps DL high, minimum, L 0.35 (off while DL is low)
XBN1 DLB RN b1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ DLB stack: DLB falls within a stage of RN's rise
XBN2 b1 DL VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ second of the stack
XBP1 DLB RN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1  $ resets: DLB rises when RN falls, then DL falls; L 0.13, the set-up
XBP2 DLB DL VDD VDD sg13_lv_pmos w=0.3u l=0.35u ng=1  $ keeps DLB high, minimum, L 0.35
.ends rkc_dlat
* rkc_dlatm: ME's latch, rkc_dlat with its reset side (ME falling: no access) behind two more
* inverters; the set side (ME rising: an access, whose EN must be up before the edge) is rkc_dlat's
.subckt rkc_dlatm D LCKN DL VDD VSS
* --- delay and split D: DB (reset side, one stage), DD (set side, two stages): the input's matched delay
XIBN DB D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ 0.3 um: the reset side's delay, slower than LCKN's fall at every corner
XIBP DB D VDD VDD sg13_lv_pmos w=0.6u l=0.2u ng=1  $ 0.6 um: DB rises within a stage at ss (the set-up); L 0.2 (off with D = 1: 0.9 nA at ff, L 0.13 2.3)
XIDN DD DB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ set side's second stage
XIDP DD DB VDD VDD sg13_lv_pmos w=0.6u l=0.2u ng=1  $ 0.6 um: DD rises within a stage at ss; L 0.2
* --- reset side two stages later: DR = not DD (the latch closes on CLKB, slower on the pin's rise than LCKA)
XIRN DR DD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ delay stage, minimum
XIRP DR DD VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1  $ minimum, L 0.2 (off while ME is low: idle)
* --- gate the set and reset with LCKN (SN = not(DD.LCKN), RN = not(DR.LCKN)); LCKN's device at the output
XSN1 SN LCKN sn1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ LCKN, 0.6 um: the device the close turns off
XSN2 sn1 DD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ data, stacked
XSP1 SN LCKN VDD VDD sg13_lv_pmos w=0.3u l=0.35u ng=1  $ releases SN on the close (not timed), minimum, L 0.35 (off in idle)
XSP2 SN DD VDD VDD sg13_lv_pmos w=0.4u l=0.2u ng=1  $ releases SN when D falls; L 0.2
XRN1 RN LCKN rn1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ LCKN, 0.6 um, as the set side
XRN2 rn1 DR VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ data, stacked
XRP1 RN LCKN VDD VDD sg13_lv_pmos w=0.3u l=0.35u ng=1  $ releases RN on the close, minimum, L 0.35 (off in idle)
XRP2 RN DR VDD VDD sg13_lv_pmos w=0.4u l=0.2u ng=1  $ releases RN when D rises; L 0.2
* --- keep: NAND pair DL = not(SN.DLB), DLB = not(RN.DL); DL drives the decoder's predecode gates (about 10 fF)
XQN1 DL SN q1 VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ stack 1 um: DL (10 fF) falls within about 0.3 ns at ss
XQN2 q1 DLB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ second of the stack
XQP1 DL SN VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=1  $ sets DL: 1.2 um into 10 fF; L 0.2 (off while DL is low: 1.7 nA at ff, L 0.13 4.6)
XQP2 DL DLB VDD VDD sg13_lv_pmos w=0.3u l=0.35u ng=1  $ keeps DL high, minimum, L 0.35 (off while DL is low)
XBN1 DLB RN b1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ DLB stack: DLB falls within a stage of RN's rise
XBN2 b1 DL VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ second of the stack
XBP1 DLB RN VDD VDD sg13_lv_pmos w=0.6u l=0.2u ng=1  $ resets: DLB rises when RN falls, then DL falls; L 0.2
XBP2 DLB DL VDD VDD sg13_lv_pmos w=0.3u l=0.35u ng=1  $ keeps DLB high, minimum, L 0.35
.ends rkc_dlatm

.subckt rk_ctrl CLK ME WE A0 A1 A2 A3 TSE SE AL0 AL1 AL2 AL3 TSEL WLEN PRE ISO SAE WEN OLE WAT WAB LCKN HE RWL WDT WDB VDD VPP VSS
* --- latch the inputs, transparent while LCKA (LCKN for TSE) = 1 (decode and set-up before the edge)
XLME ME  CLKB MEL  VDD VSS rkc_dlatm  $ ME: used only while CLK is high (start and no-op reset), so closed by CLK (CLKB, the first stage) alone
XLWE WE  LCKA WEL  VDD VSS rkc_dlat  $ WE: read or write for the whole access
XLA0 A0  LCKA AL0  VDD VSS rkc_dlat  $ drives the decoder's predecode gates directly (about 10 fF)
XLA1 A1  LCKA AL1  VDD VSS rkc_dlat  $ same
XLA2 A2  LCKA AL2  VDD VSS rkc_dlat  $ same
XLA3 A3  LCKA AL3I VDD VSS rkc_dlat  $ buffered below: AL3 carries about 90 fF
XLTS TSE LCKN TSEL VDD VSS rk_dlat  $ the replica's test switch (about 5 fF): the slow column latch, TSEL is used only from SE
XBA3A AL3I AL3B VDD VSS rkc_inv wn=2u wp=3u lp=0.2u  $ AL3 predriver (also the assist's half select)
XBA3B AL3B AL3 VDD VSS rkc_inv wn=4u wp=10u lp=0.2u ngn=2 ngp=4  $ AL3 driver, 90 fF within the set-up time; single L 0.2 pMOS for speed
* --- close the latches at the edge and keep them closed to the access's end. LCKA = not(CLK or ACT),
* one stage from the CLK pin, closes the controller's latches (WE, A0..A3); LCKN, two inverters later,
* the 16 column latches and TSE's, whose inputs carry two more inverters (rk_dlat)
XLCK CLK ACT LCKA VDD VSS rkc_lckn wnc=1.5u lnc=0.13u wna=0.3u wpa=6u wpc=2u  $ 1.5/0.13 um on CLK; 6 + 2 um series pull-up: LCKA (about 15 fF) back up within about 0.3 ns of ACT's fall at ss
XLCP LCKA LCKP VDD VSS rkc_inv wn=1u wp=2u lp=0.2u  $ LCKP = not LCKA, into the LCKN driver's 16 um of gate; L 0.2 pMOS (off in idle: 2.9 nA at ff, L 0.13 7.7)
XLCN LCKP LCKN VDD VSS rkc_invsn wn=4u wp=4u ngn=2 ngp=2  $ LCKN: 17 latches' gating NANDs and 48 um of wire (about 35 fF); 4 um nMOS stacked (off in idle: about 1.6 nA at ff against 5.4 single)
* --- start: EN settled while CLK is low; PRE falls from CLK itself; ACT latches the access
XIWE WEL WELB VDD VSS rkc_inv wn=1u wp=2u lp=0.2u  $ read select (a level); 1 um nMOS and 2 um pMOS: WELB settles before the next edge, which WH = NOR(WELB, WEN) waits for
XIME MEL MELB VDD VSS rkc_inv wn=1u wp=1u lp=0.2u  $ for the no-op reset and EN (levels)
XEN MELB DONEX EN VDD VSS rkc_nor2 wn=1u wp=4u lp=0.2u  $ EN = MEL and not DONE; falls after the start and takes PRE's CLK branch and SETB away
XCKB CLK CLKB VDD VSS rkc_inv wn=0.8u wp=1.2u lp=0.13u  $ the pin is driven by a kit buf_1 (1.1 um pMOS), so CLK carries only PRE's stack, this, LCKA's gate and the no-op reset; CLKB also closes the ME latch
XCKD CLKB CLKD VDD VSS rkc_inv wn=1.5u wp=3u lp=0.2u  $ CLKD: the SETB and DONE gates, two stages late: neither is on the path to WLEN
XPRE CLK EN ACT PRE VPP VSS rkc_hpre wnc=7u wne=12u wna=1u wpa=4u wpe=2u  $ stage 1: PRE (about 50 fF) from CLK itself, 7/0.2 um on CLK (more gate slows the pin's edge); 1 um ACT pairs only hold PRE low
XWLEN PRE WLB WH WLEN VDD VSS rkc_nor3p wn=0.3u wnb=2u wnh=0.3u wp=7u  $ stage 2: 7 um series pMOS (three) into the decoder's 8 fF and 10 fF of wire; 0.3 um on PRE (only holds WLEN in idle); 2 um on WLB, the word line's end
XWH WELB WEN WH VDD VSS rkc_nor2 wn=1u wp=1u lp=0.2u  $ WH = write and WEN not yet up: a write's word line waits for WEN and the half's rails; a read sees WH low from before the edge
XSET CLKD EN SETB VDD VSS rkc_nand2 wn=1u wpa=2u wpb=0.6u lp=0.13u  $ sets ACT (not on the path to WLEN); 2 um on CLKD: SETB follows VDD up during the supply ramp, so ACT's pull-up stays off
XACT SETB ACTN ACT VDD VSS rkc_nand2 wn=2u wpa=4u wpb=0.3u lp=0.2u  $ ACT, about 30 fF (PRE's hold stack, LCKA's gate, the write split, DONE); idles off: L 0.2
XACN ACT ACTN VDD VSS rkc_inv wn=0.3u wp=2u lp=0.13u  $ latch feedback; its trip is high (2 um p, 0.3 um n): an ACT left at mid-level by the supply ramp resolves to 0
XHE MELB ACTN HE VDD VSS rkc_nand2 wn=0.3u wpa=0.6u wpb=0.6u lp=0.2u  $ HE = MEL or ACT, the write header's enable: a level, small; idles with both pMOS off, L 0.2
* --- reset ACT: no-op edge, power-up, end of a write, end of a read
XACRC ACT CLK acr VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ no-op edge (CLK with MEL = 0, also the power-up reset): pulls ACT down directly from CLK
XACRM acr MELB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1  $ second of the stack: MELB, a level settled while CLK is low
XACL ACT VDD VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1  $ power-up bias: a small always-on sink (under 1 uA) that tips an ACT left at mid-level by the supply ramp to 0
XACRW ACT WREND VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2  $ end of a write resets ACT directly from WREND alone (SETB is high by then; WEN has ended about 2 ns before)
XACRR ACT ENDR VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2  $ end of a read, the same; ACT (about 35 fF) falls within 0.2 ns of ENDR at ss
* --- end the word line: WLB high only while it must end (SE in a read, WEND in a write); low from idle on
XWLOK SE WELB WEND WDT WDB WLOK VDD VSS rkc_a2111oi wn=0.4u wnd=2u wp=4u wpa=1.2u  $ WLOK = not (SE.read + WEND + WDT + WDB): a replica's flip starts the word line's end with WA's (WEND, latched, holds it); small gates on SE; 2 um on WDT/WDB; 4 um pull-ups, four in series: WLOK back before a read that follows a write (2 um: that read's word line 0.3 ns later at ss)
XWLB WLOK WLB VDD VSS rkc_inv wn=1.5u wp=5u lp=0.2u  $ WLB into WLEN's NOR; idles low (pMOS off, L 0.2), so WLEN waits for PRE alone; 5 um: a write's word line ends within about 1 ns of WA
* --- split ACT into read and write
XAWB ACT WEL ACTWB VDD VSS rkc_nand2 wn=1.5u wpa=2u wpb=0.6u  $ write access, from ACT (ISO's write fall, WREND): one stage from ACT's fall at the end
XAW ACTWB ACTW VDD VSS rkc_inv wn=2u wp=2u lp=0.35u  $ drives ISO's W stack (the write's ISO fall, not timed); L 0.35 pMOS (idles off)
XARB PRESL WELB RDACTB VDD VSS rkc_nand2 wn=0.6u wpa=0.6u wpb=0.6u lp=0.2u  $ read access: PRE sensed low and not WE (a level long before SE)
XAR RDACTB RDACT VDD VSS rkc_inv wn=0.6u wp=1.5u lp=0.35u  $ RDACT: SAEB_H's stack, up about 2.5 ns before SE at ss; L 0.35 pMOS (idles off)
* --- drive ISO and SAE, both straight from SE in parallel (one gate each to their VPP line)
XISO SAE ACTW ISO VPP VSS rkc_hiso wn=4u wnw=1u wp=2u  $ 40 fF: a 4 um stack on SAE (1.2 V of gate drive), so SE carries only SAE's first stage; 1 um on ACTW (the write's fall, not timed; idles off with VPP across)
XSAB SE RDACT SAEBH VPP VSS rkc_hnand2 wn=4u wnb=8u wp=0.3u la=0.2u  $ SAE's first stage: 4/0.2 um on SE (conducts earlier on SE's slow rise), 8 um on RDACT; 0.3 um pull-ups fight little (gate at VDD)
XSAE SAEBH SAE VPP VSS rkc_vinv wn=1u wp=5u  $ 55 fF (16 rk_sad inputs and wire), stacked 5 um pMOS at full VPP drive
* --- start OLE: SAEB_H sensed low (SAS) and not ENDR, one NAND and the driver
XSD1 SAS SASB VDD VSS rkc_inv wn=0.3u wp=0.6u  $ OLE start delay pair, first stage: SAE -> OLE past the sense amplifier's resolve at every corner
XSD2 SASB SASD VDD VSS rkc_inv wn=0.6u wp=1.2u  $ second stage: SASD starts OLE and the end chain
XOLN SASD ENDRB OLEB VDD VSS rkc_nand2 wn=3u wpa=1.5u wpb=1.5u  $ OLE = SAS and not end: SAEB_H sensed (SAS) then this gate and the driver, SAE -> OLE about the sense amplifier's resolve
XOLD OLEB OLE VDD VSS rkc_inv wn=4u wp=8u lp=0.2u ngn=2 ngp=4  $ OLE driver: 16 rk_dout and 48 um of wire (about 100 fF); L 0.2 pMOS (idles off)
* --- end the read (ENDR): SAS, one fast stage, one stage whose rise is slow (long pMOS), two inverters
XSAS SAEBH SAS VDD VSS rkc_inv wn=0.6u wp=2.5u  $ senses SAEB_H falling (its pMOS gate at VPP is off in idle): starts OLE and the end
XE1 SASD E1 VDD VSS rkc_inv wn=0.3u wp=0.3u lp=0.2u  $ fast fall; flushes the next stage at the end
XE2 E1 E2 VDD VSS rkc_inv wn=0.3u wp=0.8u lp=0.6u  $ the OLE width: slow rise through a long pMOS (idles off), fast fall (flush); L 0.6 keeps OLE wide enough for rk_dout's reset
XE3 E2 ENDRB VDD VSS rkc_inv wn=0.6u wp=1u lp=0.2u  $ ENDRB: ends OLE (the NAND) and drives ENDR
XE4 ENDRB ENDR VDD VSS rkc_inv wn=1u wp=2u lp=0.2u  $ ENDR: ACT's direct reset (about 6 fF)
* --- end the write: the written half's replica flip (WDT or WDB) ends its WA at once and pulls WX low (WX reset while PRE is high)
XPSL PRE PRESL VDD VSS rkc_inv wn=0.4u wp=2.5u  $ PRE sensed low (pMOS gate at VPP: off while PRE is high), with WLEN; starts WEN, WAT/WAB and the split
XWTP WX PRESL VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1  $ resets WX while PRE is high (on in idle: no leakage role); 3 um: WX (about 15 fF) back within about 0.3 ns of PRE at ss, so the next write's WEN is not held; off from PRE sensed low, before RWL rises
XWXT WX WDT wxt VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ top replica flipped (WDT rises only in a write of the top half): pulls WX (about 10 fF) down within about 0.15 ns at ss
XWXS wxt WDT VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ second of the stack, also on WDT (idles off with VDD across the pair)
XWXB WX WDB wxb VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ bottom replica flipped
XWXC wxb WDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ second of the stack
XWTB wx1 WEL VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ write only (WE latched, a level): the keeper's foot
XWTK WX WEND wx1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ keeper: holds WX low until PRE rises
XWEI WX WEND VDD VSS rkc_inv wn=0.6u wp=2u lp=0.2u  $ senses WX: WEND holds WA (WENDB) and the word line (WLOK) ended once the replica is reset; L 0.2 pMOS for idle leakage
XWEB WEND WENDB VDD VSS rkc_inv wn=3u wp=2u lp=0.13u  $ WENDB: holds WAT/WAB low (two NAND3), ends WEN and feeds WREND, about 20 fF
XSLT WELB AL3I SELT VDD VSS rkc_nor2 wn=0.3u wp=0.6u lp=0.2u  $ write of the top half (WE and not A3), settled before the edge
XSLB WELB AL3B SELB VDD VSS rkc_nor2 wn=0.3u wp=0.6u lp=0.2u  $ write of the bottom half
XWTB1 PRESL SELT WENDB WATB VDD VSS rkc_nand3 wn=4u wp=6u  $ top half: from PRE sensed low (with WLEN); WENDB (WX latched) holds WAT low once WDT has ended it
XWTB2 WATB WDT WAT VDD VSS rkc_wadrv wn=4u wnd=8u wp=8u lp=0.25u ngp=4 wpd=12u  $ WAT = not WATB and not WDT: the top replica's flip ends WA in one stage (8 um nMOS, about 70 fF), the NAND (WENDB) then holds it low; WATB's pMOS as the plain driver's (8/0.25, idle off), in series with 12/0.13 on WDT
XWBB1 PRESL SELB WENDB WABB VDD VSS rkc_nand3 wn=4u wp=6u  $ bottom half
XWBB2 WABB WDB WAB VDD VSS rkc_wadrv wn=4u wnd=8u wp=8u lp=0.25u ngp=4 wpd=12u  $ WAB, the same from the bottom replica
XWRE WENDB RWL ACTWB WREND VDD VSS rkc_nor3 wn=1u wp=4u  $ write done: WEND and the word line down (RWL's pMOS, gate at VPP, conducts only once RWL is low); 4 um series pMOS: ACT falls about 0.1 ns sooner after the word line than with 2 um
* --- drive WEN: from PRE low to the write's end (WENDB), so WEN falls after WAT/WAB, with the word line
XWNX PRESL WEL WENDB WENX VPP VSS rkc_hnand3 wna=8u wnb=4u wnc=8u wp=2u  $ WEN gate, idles at VPP (WEN's pull-up off hard); 8 um on PRESL and WENDB, 4 um on WEL (a latch output); 2 um pull-ups on in idle
XWEN WENX WEN VDD VSS rkc_inv wn=10u wp=24u lp=0.2u ngn=4 ngp=8  $ about 600 fF (16 write drivers): 24/0.2 um pMOS; 10 um nMOS (on in idle): WEN falls within about 0.5 ns at ss, before PRE's precharge
* --- DONE: one access per CLK edge
XDN ACTN DONEB DONE VDD VSS rkc_nand2 wn=0.6u wpa=0.6u wpb=0.3u lp=0.2u  $ DONE set once ACT is latched (ACTN low)
XDNB DONE CLKD DONEB VDD VSS rkc_nand2 wn=0.6u wpa=0.6u wpb=0.6u  $ cleared while CLK is low and the access is over: one access per CLK edge
XDN2 DONEB DONEX VDD VSS rkc_inv wn=0.3u wp=0.6u lp=0.2u  $ DONE while CLK is high
.ends rk_ctrl
