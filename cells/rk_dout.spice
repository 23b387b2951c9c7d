* rk_dout: data output of one column: Q = A3 ? SAB : SAT, taken while OLE is high, held after.
* SAT/SAB swing 0..VPP after sensing and sit at VHALF while idle (VDD gates tolerate 1.2 V).
* Two dynamic nodes SB and RB are held at VDD by pMOS on OLE while OLE is low. With OLE high one of two
* nMOS stacks pulls one of them low:
*   SB (set, Q = 1): OLE and (SAT with A3 = 0, or SAB with A3 = 1);
*   RB (reset, Q = 0): OLE and (SAB with A3 = 0, or SAT with A3 = 1).
* SAT and SAB are complementary at the rails when OLE rises, so exactly one stack conducts; the data
* gates see up to 1.2 V. With OLE = 0 every stack is open, so the idle VHALF on SAT/SAB draws no
* crowbar current. Q is driven up by XMQP (gate SB) and down by XMQN (gate R = not RB); a weak keeper
* (XMK*: Q -> QK -> Q) holds Q after OLE falls, until the next read.
* Leakage (idle, ff 0.85 V 85 C): the keeper is stacked nMOS and L 0.5 pMOS, XMQP and XMIP are L 0.25;
* the two OLE enable nMOS at the top of the set/reset stacks and XMQN are still single off devices
* (the OLE pair is the largest share; the block is over its target, see docs/blocks/column.md).
* Timing: OLE rises after the latch has resolved, falls before SAE falls; Q rises one stack and one
* pMOS delay after OLE, falls one stack, one inverter and one nMOS delay after OLE.
.subckt rk_dout SAT SAB A3 OLE Q VDD VSS
* A3B inverter, static path (A3 settles before OLE): stacked pMOS, minimum, L 0.2 for leakage
XMAP1 A3B A3 nap VDD sg13_lv_pmos w=0.3u l=0.2u ng=1
* second of the pMOS stack
XMAP2 nap A3 VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1
* stacked nMOS, 0.3 um
XMAN1 A3B A3 nan VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* second of the nMOS stack
XMAN2 nan A3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* A3I = not A3B, a local copy of A3 for the two select devices, so the shared A3 line sees only
* the A3B inverter's gates (the selects are 1 um each; docs/failures.md): stacked pMOS, minimum, L 0.2
XMAIP1 A3I A3B naip VDD sg13_lv_pmos w=0.3u l=0.2u ng=1
* second of the pMOS stack
XMAIP2 naip A3B VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1
* stacked nMOS, 0.3 um
XMAIN1 A3I A3B nain VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* second of the nMOS stack
XMAIN2 nain A3B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* SB hold-high pMOS (on while OLE = 0), minimum, L 0.2 for its leakage while OLE is high
XMPS SB OLE VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1
* RB hold-high pMOS, as XMPS
XMPR RB OLE VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1
* set stack, enable nMOS on OLE: 1 um, three in series discharge SB (about 5 fF) quickly at ss
XMS0 SB OLE ns VSS sg13_lv_nmos w=1u l=0.13u ng=2
* set, A3 = 0 branch: data nMOS on SAT (gate up to 1.2 V)
XMS1 ns SAT ns1 VSS sg13_lv_nmos w=1u l=0.13u ng=2
* its select nMOS on A3B
XMS2 ns1 A3B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
* set, A3 = 1 branch: data nMOS on SAB
XMS3 ns SAB ns3 VSS sg13_lv_nmos w=1u l=0.13u ng=2
* its select nMOS on A3
XMS4 ns3 A3I VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
* reset stack, enable nMOS on OLE, as XMS0
XMR0 RB OLE nr VSS sg13_lv_nmos w=1u l=0.13u ng=2
* reset, A3 = 0 branch: data nMOS on SAB
XMR1 nr SAB nr1 VSS sg13_lv_nmos w=1u l=0.13u ng=2
* its select nMOS on A3B
XMR2 nr1 A3B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
* reset, A3 = 1 branch: data nMOS on SAT
XMR3 nr SAT nr3 VSS sg13_lv_nmos w=1u l=0.13u ng=2
* its select nMOS on A3
XMR4 nr3 A3I VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
* Q pull-up on SB (set): Q drives a kit buffer input plus 10 fF; 2 um, L 0.25 in two 1 um fingers
* (wide fingers and L 0.25 leak about 0.5 nA/um at ff against 1.1 nA/um at L 0.2, 0.15 um fingers)
XMQP Q SB VDD VDD sg13_lv_pmos w=2u l=0.25u ng=2
* R inverter (R = not RB): pMOS raises R on a reset; off in idle at the full VDD: 0.8/0.25 in one
* finger, about 0.4 nA at ff (L 0.2 in 0.15 um fingers leaked about 2 nA)
XMIP R RB VDD VDD sg13_lv_pmos w=0.8u l=0.25u ng=1
* its nMOS holds R low in idle, minimum 0.2 um
XMIN R RB VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
* Q pull-down on R (reset): 0.8 um single (a stack of two 1.2 um devices leaked 0.6 nA less but its
* gate load slowed the Q fall at ss from 0.7 to 0.93 ns)
XMQN Q R VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=2
* keeper inverter QK = not Q: pMOS 0.15/0.5 (0.12 nA off at ff)
XMKAP QK Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
* its nMOS, stack of two 0.15/0.13 (0.15 nA off instead of 0.43 nA)
XMKAN1 QK Q nka VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* second of the stack
XMKAN2 nka Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* weak feedback onto Q: pMOS 0.15/0.5, about 1.6 uA at ss, overridden by the Q pull-down at once
XMKBP Q QK VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
* weak feedback nMOS, stack of two 0.15/0.13 (a longer nMOS leaks more on this kit), overridden by XMQP
XMKBN1 Q QK nkb VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* second of the stack
XMKBN2 nkb QK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends rk_dout
