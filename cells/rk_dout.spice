* rk_dout: data output of one column: Q = A3 ? SAB : SAT, taken while OLE is high, held after.
* Ports SAT SAB A3 OLE Q VDD VSS. SAT/SAB swing 0..VPP after sensing and sit at VHALF while idle
* (VDD gates tolerate 1.2 V); A3 and OLE are 0..VDD.
* Structure:
*   set: SB, held at VDD by a pMOS on OLE while OLE = 0, is pulled low through a stack of two OLE nMOS
*        and a crossbar when Q must become 1; SB drives the Q pull-up pMOS XMQP directly.
*   reset: Q itself is pulled low through a second stack of two OLE nMOS and the same crossbar when Q
*        must become 0 (no dynamic node, inverter and pull-down of its own).
*   crossbar under the two stacks (nodes NS, NR): NS-(SAT)-K1, NS-(SAB)-K2, NR-(SAB)-K1, NR-(SAT)-K2,
*        K1-(A3B)-VSS, K2-(A3)-VSS: NS reaches VSS for SAT with A3 = 0 or SAB with A3 = 1 (set), NR for
*        the other two (reset). With SAT/SAB at the rails exactly one conducts; NS and NR join only
*        through SAT and SAB both high, which happens only at VHALF in idle, when both stacks are off.
*   a weak keeper (QK = not Q, fed back onto Q) holds Q after OLE falls, until the next read.
* No crowbar in idle: SAT/SAB drive only nMOS gates under the off OLE stacks. The OLE devices sit on
* top, next to SB and Q, so the crossbar's inner nodes rest at VSS through the conducting select and
* every device has its full drive when OLE rises (as in rk_wdrv).
* Q dips when OLE rises on a read that keeps Q = 1: the reset stack joins Q to NR and K (about 4 fF
* at VSS) until SB has fallen; about 0.15 V on 13 fF, well above the next gate's threshold.
* Hold current (ff 0.85 V 85 C): a stack of two off nMOS leaks about 0.36 nA/um with VDD across it,
* one off nMOS 1.4 nA/um, a 0.35 um pMOS 0.44 nA/um, a 0.5 um pMOS 0.32 nA/um.
.subckt rk_dout SAT SAB A3 OLE Q VDD VSS
* A3B inverter, static (A3 settles before OLE): drives one 1 um select gate (about 1.5 fF).
* pMOS 0.3/0.35 (off when A3 = 1: 0.13 nA)
XMAP A3B A3 VDD VDD sg13_lv_pmos w=0.3u l=0.35u ng=1
* nMOS: two 0.15/0.13 in series (off when A3 = 0, the state after reset: a single minimum device
* leaked 0.43 nA at ff, a narrow nMOS leaks about 2.8 nA/um; the pair about a fifth of it)
XMAN1 A3B A3 nab VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* second of the pair
XMAN2 nab A3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* SB hold-high pMOS on OLE: 0.3/0.2, returns SB (about 4 fF) to VDD after OLE falls; on in idle
XMPS SB OLE VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1
* set stack on SB: two OLE nMOS of 1.5 um (off in idle with VDD across them: about 0.5 nA as a pair,
* 2 nA for one device); 1 um pairs left SB falling 0.35 ns after OLE at ss
XMS1 SB OLE nsa VSS sg13_lv_nmos w=1.5u l=0.13u ng=3
* second of the set stack
XMS2 nsa OLE NS VSS sg13_lv_nmos w=1.5u l=0.13u ng=3
* reset stack on Q: two OLE nMOS of 1.5 um (it pulls Q, 13 fF, itself: about 0.4 ns to half-rail at
* ss through four devices in series; off in idle, a pair: about 0.5 nA with Q = 1)
XMR1 Q OLE nra VSS sg13_lv_nmos w=1.5u l=0.13u ng=3
* second of the reset stack
XMR2 nra OLE NR VSS sg13_lv_nmos w=1.5u l=0.13u ng=3
* crossbar, data devices (gates at VPP when resolved: strong): 1 um; their drains load Q through the
* reset stack while OLE is high, and 1.5 um lengthened the latch's resolve by 0.05 ns at ss
XMC1 NS SAT K1 VSS sg13_lv_nmos w=1u l=0.13u ng=2
* crossbar NS-(SAB)-K2
XMC2 NS SAB K2 VSS sg13_lv_nmos w=1u l=0.13u ng=2
* crossbar NR-(SAB)-K1
XMC3 NR SAB K1 VSS sg13_lv_nmos w=1u l=0.13u ng=2
* crossbar NR-(SAT)-K2
XMC4 NR SAT K2 VSS sg13_lv_nmos w=1u l=0.13u ng=2
* select K1-(A3B)-VSS: 1.5 um (gate at VDD only)
XMK1 K1 A3B VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=3
* select K2-(A3)-VSS: 1.5 um; the A3 line sees this gate and the A3B inverter (about 3 fF a column)
XMK2 K2 A3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=3
* Q pull-up on SB: 2/0.25 in two fingers, about 32 uA at ss (it also charges NR and K2, about 4 fF,
* through the reset stack while OLE is high); off with VDD across it while Q = 0: about 1.3 nA at
* ff (L 0.25 leaks a fifth of L 0.13 per um). 1.5/0.35 gave OLE -> Q rise 1.2 ns at ss, 1.5/0.25 0.82
XMQP Q SB VDD VDD sg13_lv_pmos w=2u l=0.25u ng=2
* keeper inverter QK = not Q: pMOS 0.15/0.5 (0.05 nA off)
XMKAP QK Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
* its nMOS minimum (0.2 nA off while Q = 0)
XMKAN QK Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* weak feedback onto Q: pMOS 0.15/0.5, about 1.5 uA at ss, overridden by the reset stack
XMKBP Q QK VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
* weak feedback nMOS: stack of two 0.15/0.13 (about 3 uA at ss, overridden by XMQP; 0.06 nA off)
XMKBN1 Q QK nkb VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* second of the stack
XMKBN2 nkb QK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends rk_dout
