* rk_dout: data output of one column
* Q = A3 ? SAB : SAT, taken while OLE is high (a set and a reset stack over one SAT/SAB-A3 crossbar)
* and held by a weak keeper after OLE falls.
.subckt rk_dout SAT SAB A3 OLE Q VDD VSS
* --- invert A3 locally (static, settles before OLE; drives one 1 um select gate, about 1.5 fF)
* pMOS 0.3/0.35 (off when A3 = 1: 0.13 nA)
XMAP A3B A3 VDD VDD sg13_lv_pmos w=0.3u l=0.35u ng=1
* nMOS: two 0.15/0.13 in series, off when A3 = 0 (the state after reset): a fifth of one device's leakage
XMAN1 A3B A3 nab VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* second of the pair
XMAN2 nab A3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* --- hold SB high while OLE is low
* pMOS 0.3/0.2: returns SB (about 4 fF) to VDD after OLE falls; on in idle
XMPS SB OLE VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1
* --- pull SB low to set Q (OLE devices on top: the crossbar's inner nodes rest at VSS)
* two OLE nMOS of 1.5 um: SB falls fast enough at ss; off in idle as a pair, about 0.5 nA
XMS1 SB OLE nsa VSS sg13_lv_nmos w=1.5u l=0.13u ng=3
* second of the set stack
XMS2 nsa OLE NS VSS sg13_lv_nmos w=1.5u l=0.13u ng=3
* --- pull Q low to reset it (no dynamic node of its own)
* two OLE nMOS of 1.5 um: Q (13 fF) to half-rail in about 0.4 ns at ss through four devices in series
XMR1 Q OLE nra VSS sg13_lv_nmos w=1.5u l=0.13u ng=3
* second of the reset stack
XMR2 nra OLE NR VSS sg13_lv_nmos w=1.5u l=0.13u ng=3
* --- select by data: NS reaches VSS for SAT with A3 = 0 or SAB with A3 = 1 (set), NR for the other two
* data device NS-(SAT)-K1, 1 um: gate at VPP when resolved (strong); its drain loads Q through the reset stack
XMC1 NS SAT K1 VSS sg13_lv_nmos w=1u l=0.13u ng=2
* crossbar NS-(SAB)-K2, as XMC1
XMC2 NS SAB K2 VSS sg13_lv_nmos w=1u l=0.13u ng=2
* crossbar NR-(SAB)-K1, as XMC1
XMC3 NR SAB K1 VSS sg13_lv_nmos w=1u l=0.13u ng=2
* crossbar NR-(SAT)-K2, as XMC1
XMC4 NR SAT K2 VSS sg13_lv_nmos w=1u l=0.13u ng=2
* select K1-(A3B)-VSS: 1.5 um (gate at VDD only)
XMK1 K1 A3B VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=3
* select K2-(A3)-VSS: 1.5 um; the A3 line sees this gate and the A3B inverter (about 3 fF a column)
XMK2 K2 A3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=3
* --- drive Q high on SB
* pMOS 2/0.25 in two fingers, about 32 uA at ss; L 0.25 for its off-current while Q = 0 (about 1.3 nA at ff)
XMQP Q SB VDD VDD sg13_lv_pmos w=2u l=0.25u ng=2
* --- keep Q after OLE falls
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
