* rk_dff: rising-edge master-slave flip-flop at VDD (transmission-gate latches), for the input
* registers of rk_ctrl and the data register of each column.
* Ports: D (data, VDD level), CK (clock, VDD level), Q (registered data, VDD level), VDD, VSS.
*
* Structure (all devices 0.15 um wide):
*   CKB = not CK (local inverter; CK itself drives the other half of each gate)
*   master: TG1 D -> A, on while CK=0; I1 A -> B; feedback I2 B -> F and TG2 F -> A, on while CK=1
*   slave:  TG3 B -> C, on while CK=1; I3 C -> Q (output); feedback I4 Q -> G and TG4 G -> C, on while CK=0
*   A = D, B = not D, C = not D, Q = D.
* Timing: the master closes on CK rising (TG1's pMOS with CK, its nMOS one inverter later with CKB,
* which sets the hold time); Q follows through TG3 and I3 (clock-to-Q about one gate and one inverter).
* Leakage: in hold the feedback loops are closed, so each off transmission gate has the same logic
* level on both sides and carries almost no current; what leaks is the off side of the five
* inverters. The clock inverter and both keepers have two devices in series on each side, so their off
* side is a stack of two (about a third of one device's current on this kit); the forward inverter I1
* has stacked nMOS and a single pMOS, the output inverter I3 single devices (a stacked forward path is
* too slow at ss 0.75 V 0 C). B and Q are complementary, so only one of these single devices is off. Long nMOS leak more on this kit (reverse
* short-channel effect), so every nMOS is 0.13 um; the keepers' pMOS are 0.3 um long (half the
* leakage of a 0.13 um pMOS, and keepers need no speed).
.subckt rk_dff D CK Q VDD VSS
* --- local clock inverter CK -> CKB (stacked 2+2)
XMCN1 CKB CK  nck VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum nMOS, stacked with XMCN2 for leakage
XMCN2 nck CK  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ second of the stack
XMCP1 CKB CK  pck VDD sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum pMOS, stacked with XMCP2 for leakage
XMCP2 pck CK  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1  $ second of the stack
* --- TG1: D -> A, on while CK=0
XT1N  A   CKB D   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum pass nMOS
XT1P  A   CK  D   VDD sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum pass pMOS (full swing)
* --- I1: A -> B (stacked 2+2)
XI1N1 B   A   n11 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, stacked for leakage (nMOS is strong enough)
XI1N2 n11 A   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ second of the stack
XI1P  B   A   VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1  $ single minimum pMOS: a stacked one is too slow at ss 0.75 V 0 C
* --- I2: B -> F (master keeper, stacked, long pMOS)
XI2N1 F   B   n21 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ keeper nMOS, stacked for leakage
XI2N2 n21 B   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ second of the stack
XI2P1 F   B   p21 VDD sg13_lv_pmos w=0.15u l=0.3u ng=1   $ keeper pMOS, long: leaks less
XI2P2 p21 B   VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1   $ second of the stack
* --- TG2: F -> A, on while CK=1
XT2N  A   CK  F   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum pass nMOS
XT2P  A   CKB F   VDD sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum pass pMOS
* --- TG3: B -> C, on while CK=1
XT3N  C   CK  B   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum pass nMOS
XT3P  C   CKB B   VDD sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum pass pMOS
* --- I3: C -> Q (output, single minimum devices for clock-to-Q; heavy loads get a buffer in the next stage)
XI3N  Q   C   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ single minimum nMOS: clock-to-Q (Q falling) at ss 0.75 V 0 C
XI3P  Q   C   VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1  $ single minimum pMOS: a stacked one is too slow at ss 0.75 V 0 C
* --- I4: Q -> G (slave keeper, stacked, long pMOS)
XI4N1 G   Q   n41 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ keeper nMOS, stacked for leakage
XI4N2 n41 Q   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ second of the stack
XI4P1 G   Q   p41 VDD sg13_lv_pmos w=0.15u l=0.3u ng=1   $ keeper pMOS, long: leaks less
XI4P2 p41 Q   VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1   $ second of the stack
* --- TG4: G -> C, on while CK=0
XT4N  C   CKB G   VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum pass nMOS
XT4P  C   CK  G   VDD sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum pass pMOS
.ends rk_dff
