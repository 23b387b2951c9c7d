* rk_dlat: data latch of one column (also the controller's TSE latch)
* Transparent while LCK is low (DL follows D through two inverters); LCK high closes the clocked
* keeper I2 and DL holds. Sized for hold current: the column's data has until WEN.
.subckt rk_dlat D LCK DL VDD VSS
* --- invert LCK locally (idles with LCK low: its nMOS pair, the off side, is stacked; its pMOS is on)
XMCN1 LCKB LCK ncn VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ stacked for leakage; 0.3 um: LCKB falls within a gate of LCK rising at ss
XMCN2 ncn  LCK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ second of the stack
XMCP1 LCKB LCK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ single 1 um: LCKB rises 0.1 ns after LCK falls at ss; on in idle, so no stack
* --- pass D to A while LCK = 0 (TG1)
XT1N A LCKB D VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ pass nMOS (passes the 0), 0.3 um: set-up at ss
XT1P A LCK  D VDD sg13_lv_pmos w=0.6u l=0.13u ng=1   $ pass pMOS, 0.6 um: passes a 1 as soon as LCK falls (no wait for LCKB) at ss
* --- invert A to B (I1), single devices for the latch's set-up at ss, 0 C
XI1N1 B A VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1  $ single, 0.4 um: off with D = 0 (0.5 nA at ff); B falls 0.61 ns after D at ss
XI1P1 B A VDD VDD sg13_lv_pmos w=0.6u l=0.35u ng=1  $ single, 0.6/0.35 um: off with D = 1 (0.3 nA at ff); B rises 0.80 ns after D at ss into I3's gates
* --- keep A while LCK = 1 (I2, clocked): strong enough to resolve a power-up mid-level within a cycle
XI2P1 A LCKB p21 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  $ clock device next to A (keeps the charge of p21 off A)
XI2P2 p21 B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1   $ data device, 0.3 um: regenerates at ss
XI2N1 A LCK n21 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ clock device
XI2N2 n21 B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ data device
* --- drive DL from B (I3: a write driver's data gates and wire, or the replica's test switch, 5-15 fF), stacked 2+2
XI3N1 DL B n31 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ 0.6 um each, stacked (off with D = 1: 0.2 nA); DL (about 10 fF) falls about 1 ns after B at ss
XI3N2 n31 B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ second of the stack
XI3P1 DL B p31 VDD sg13_lv_pmos w=1u l=0.25u ng=1  $ 1/0.25 um each, stacked: off with D = 0, 0.3 nA at ff
XI3P2 p31 B VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1  $ second of the stack
.ends rk_dlat
