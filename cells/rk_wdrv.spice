* rk_wdrv: write driver of one column. Ports D A3 WEN BLT BLB VDW VDD VSS.
* D (registered data), A3 (latched half select), WEN (write enable), all 0..VDD. VDW: the pull-ups'
* supply from the shared header rk_wdhdr (VDD while WEN is high, cut off in hold).
* X = D xor A3. WEN = 1: BLT = X, BLB = not X (the selected half's line gets D, the reference line
* not D). WEN = 0: both lines released (every line device off), left to rk_preq.
* Structure:
*   PT = not(WEN and X), PB = not(WEN and not X): two dynamic nodes held at VDD by pMOS on WEN while
*   WEN = 0; with WEN high one of them falls through its stack of two WEN nMOS and a crossbar of D/DB
*   over A3B/A3 to VSS. (A foot nMOS gated by VDW, so that no pull-up turns on into a low VDW, was
*   tried: PT/PB, floating high while WEN is up, were kicked to 1.07 V by VDW's rise and fell 0.4 ns
*   after it through five devices; the first write after power-up failed at ss: not taken.)
*   BLT: pull-up pMOS from VDW on PT; pull-down: an enable nMOS on WEN (line side) over a data nMOS
*        on NB = not PB (VSS side), so BLT is pulled down only once PB has fallen (X = 0) and the
*        line that goes high never sees its pull-down on. BLB: the same with PB and NT = not PT.
* In idle WEN = 0, PT = PB = VDD, NB = NT = 0: both devices of each pull-down stack are off, the
* pull-ups hang on the cut-off VDW, and no gate of a device on a line moves when D or A3 change.
* D and A3 must be settled before WEN rises (PT/PB are dynamic: a wrong discharge is not undone until
* WEN falls); in the macro D comes from CLK through rk_dff and WEN only after PRE and ISO are sensed low.
* Hold current (ff 0.85 V 85 C): at the line's VDS a stack of two off nMOS leaks about 0.3 nA/um, one
* off nMOS 0.9 nA/um (VDD across it: 1.4 nA/um), a 0.35 um pMOS 0.44 nA/um, a 0.13 um pMOS 3 nA/um.
.subckt rk_wdrv D A3 WEN BLT BLB VDW VDD VSS
* --- DB = not D: drives two 1.5 um crossbar gates (about 4 fF); static, settles before WEN
* pMOS 0.6/0.35: off when D = 1 (0.26 nA at ff); holds DB while the crossbar channels form
XMDP DB D VDD VDD sg13_lv_pmos w=0.6u l=0.35u ng=1
* nMOS stack of two 0.15/0.13: off when D = 0, about 0.06 nA instead of 0.27 nA for one 0.2 um
XMDN1 DB D ndb VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* second of the stack
XMDN2 ndb D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* --- A3B = not A3: local, so the shared A3 line sees this inverter and one crossbar gate (about 2.5 fF)
* pMOS 0.6/0.35, as XMDP
XMAP A3B A3 VDD VDD sg13_lv_pmos w=0.6u l=0.35u ng=1
* nMOS stack of two 0.15/0.13, as XMDN1/2
XMAN1 A3B A3 nab VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* second of the stack
XMAN2 nab A3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* --- PT/PB hold-high pMOS on WEN: 0.6/0.13, on in idle (no off-state leakage); when WEN falls they
* return PT/PB (about 8 fF) to VDD in about 0.3 ns at ss, which turns the pull-ups off
XMPT PT WEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* PB hold-high, as XMPT
XMPB PB WEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* --- WEN gates on top of the crossbar, a stack of two per node: PT-(WEN)-PTY-(WEN)-PTX.
* On top (not as a shared foot under the crossbar) because the crossbar's inner nodes then sit at VSS
* through the conducting branch and every device has its full 0.75 V of drive at once when WEN rises:
* a footed crossbar had to discharge its inner nodes one after the other and took 1.3 ns at ss
* against 0.5 ns. Stacked, 1.5 um each: the off pair under the held node leaks about 0.5 nA at ff
* (one 1.5 um device: 2 nA)
XMWT1 PT WEN PTY VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
* second of the PT stack
XMWT2 PTY WEN PTX VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
* PB stack, as XMWT1
XMWB1 PB WEN PBY VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
* second of the PB stack
XMWB2 PBY WEN PBX VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
* --- crossbar: PTX-(D)-K1, PTX-(DB)-K2, PBX-(DB)-K1, PBX-(D)-K2, K1-(A3B)-VSS, K2-(A3)-VSS. PTX
* reaches VSS for D = 1, A3 = 0 or D = 0, A3 = 1 (X = 1); PBX for the other two. PTX and PBX never
* join (D and DB in series). 1.5 um each (1 um was too slow at ss, three high with the WEN pair).
* L 0.18: about 70 mV less threshold than 0.13 um at ss 0 C (0.46 against 0.53 V), which counts
* while WEN is still rising; these devices are not the off ones in idle (the WEN pair is), so the
* longer channel's higher off-current costs no hold current. (The WEN pair at L 0.18 too cost
* 0.8 nA of hold current at ff and moved the write of 1 by 20 ps: left at 0.13.)
XMX1 PTX D K1 VSS sg13_lv_nmos w=1.5u l=0.18u ng=1
* crossbar PTX-(DB)-K2
XMX2 PTX DB K2 VSS sg13_lv_nmos w=1.5u l=0.18u ng=1
* crossbar PBX-(DB)-K1
XMX3 PBX DB K1 VSS sg13_lv_nmos w=1.5u l=0.18u ng=1
* crossbar PBX-(D)-K2
XMX4 PBX D K2 VSS sg13_lv_nmos w=1.5u l=0.18u ng=1
* select K1-(A3B)-VSS
XMS1 K1 A3B VSS VSS sg13_lv_nmos w=1.5u l=0.18u ng=1
* select K2-(A3)-VSS
XMS2 K2 A3 VSS VSS sg13_lv_nmos w=1.5u l=0.18u ng=1
* --- line devices. Pull-up pMOS from VDW: 5/0.13 in two fingers, about 1.4 kOhm at ss: it holds the
* written line within about 40 mV of VDW against the selected cell's Ma (3.5 um: 50-60 mV; the flip
* at ss, which waits on N1's level, gained 10 ps from it); L 0.13 because its off-state leakage is
* cut off by the header
XMUT BLT PT VDW VDW sg13_lv_pmos w=5u l=0.13u ng=2
* BLB pull-up, as XMUT
XMUB BLB PB VDW VDW sg13_lv_pmos w=5u l=0.13u ng=2
* --- line pull-downs: BLT goes low only for X = 0, i.e. when PB falls; its data device is gated by
* NB = not PB, so the line that is to go high never sees its pull-down on (the earlier pull-down
* on WEN, WEN and PT was on from WEN's rise until PT had fallen: the written line first dipped from
* 0.36 to 0.15 V at ss). In idle and read NB = NT = 0 and WEN = 0: a stack of two off nMOS per line.
* NB = not PB: pMOS 1/0.35 (off in idle with PB at VDD: L 0.35 for leakage, about 0.4 nA at ff;
* charges NB, about 6 fF, in about 0.2 ns at ss once PB has fallen); nMOS 0.3/0.13 (on in idle)
XMNBP NB PB VDD VDD sg13_lv_pmos w=1u l=0.35u ng=1
* nMOS of the NB inverter
XMNBN NB PB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* NT = not PT, as NB (for the BLB pull-down)
XMNTP NT PT VDD VDD sg13_lv_pmos w=1u l=0.35u ng=1
* nMOS of the NT inverter
XMNTN NT PT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* BLT pull-down: enable nMOS on WEN (next to the line) over the data nMOS on NB, 3/0.13 each in ten
* 0.3 um fingers (about 2.3 kOhm at ss for the pair; the earlier stack of three 3 um devices was
* about 3.5 kOhm). Off in idle: both devices off, about 0.3 nA/um from the line at ff
XMLTE BLT WEN nlt VSS sg13_lv_nmos w=3u l=0.13u ng=10
* BLT pull-down data nMOS on NB
XMLTD nlt NB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=10
* BLB pull-down: enable nMOS on WEN over the data nMOS on NT, as the BLT one
XMLBE BLB WEN nlb VSS sg13_lv_nmos w=3u l=0.13u ng=10
* BLB pull-down data nMOS on NT
XMLBD nlb NT VSS VSS sg13_lv_nmos w=3u l=0.13u ng=10
.ends rk_wdrv
