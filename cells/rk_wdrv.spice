* rk_wdrv: write driver of one column
* WEN high: BLT = D xor A3 and BLB its complement (the selected half's line gets D); WEN low: every
* line device off, the lines left to rk_preq. The pull-ups run from VDW (the shared header rk_wdhdr).
.subckt rk_wdrv D A3 WEN BLT BLB VDW VDD VSS
* --- invert D (DB drives two 1.5 um crossbar gates, about 4 fF; static, settles before WEN)
* pMOS 0.6/0.35: off when D = 1 (0.26 nA at ff); holds DB while the crossbar channels form
XMDP DB D VDD VDD sg13_lv_pmos w=0.6u l=0.35u ng=1
* nMOS stack of two 0.15/0.13: off when D = 0, about 0.06 nA
XMDN1 DB D ndb VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* second of the stack
XMDN2 ndb D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* --- invert A3 locally (the shared A3 line sees this inverter and one crossbar gate, about 2.5 fF)
* pMOS 0.6/0.35, as XMDP
XMAP A3B A3 VDD VDD sg13_lv_pmos w=0.6u l=0.35u ng=1
* nMOS stack of two 0.15/0.13, as XMDN1/2
XMAN1 A3B A3 nab VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* second of the stack
XMAN2 nab A3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* --- hold PT and PB at VDD while WEN is low (PT = not(WEN and X), PB = not(WEN and not X))
* PT hold-high 0.6/0.13, on in idle: returns PT (about 8 fF) to VDD in about 0.3 ns at ss, which turns the pull-up off
XMPT PT WEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* PB hold-high, as XMPT
XMPB PB WEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* --- gate the discharge by WEN: a stack of two per node, on top of the crossbar (PT-(WEN)-PTY-(WEN)-PTX)
* 1.5 um: on top, every crossbar device has its full drive as WEN rises; stacked for leakage (about 0.5 nA at ff)
XMWT1 PT WEN PTY VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
* second of the PT stack
XMWT2 PTY WEN PTX VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
* PB stack, as XMWT1
XMWB1 PB WEN PBY VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
* second of the PB stack
XMWB2 PBY WEN PBX VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
* --- decode X = D xor A3: PTX reaches VSS for X = 1, PBX for X = 0
* crossbar PTX-(D)-K1, 1.5/0.18: about 70 mV less threshold than 0.13 um at ss 0 C, while WEN is still rising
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
* --- pull the written line up from VDW
* BLT pull-up 10/0.13 in four fingers, about 0.7 kOhm at ss, against a cell still fighting the write of 1: at 5 um the line sat 50-60 mV under VDD and the array's slowest written 1 passed 90 % 0.17 ns later; 20 um pulled VDW down and slowed every write
XMUT BLT PT VDW VDW sg13_lv_pmos w=10u l=0.13u ng=4
* BLB pull-up, as XMUT
XMUB BLB PB VDW VDW sg13_lv_pmos w=10u l=0.13u ng=4
* --- pull a line down only once the other node has fallen (BLT on NB = not PB, BLB on NT = not PT)
* NB pull-up 1/0.35: charges NB (about 6 fF) in about 0.2 ns at ss once PB has fallen; L 0.35 for leakage (off in idle)
XMNBP NB PB VDD VDD sg13_lv_pmos w=1u l=0.35u ng=1
* NB pull-down 0.3/0.13 (on in idle)
XMNBN NB PB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* NT = not PT, as NB (for the BLB pull-down)
XMNTP NT PT VDD VDD sg13_lv_pmos w=1u l=0.35u ng=1
* NT pull-down, as XMNBN
XMNTN NT PT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* BLT enable nMOS on WEN, next to the line: 3/0.13 in ten fingers, about 2.3 kOhm at ss with its data nMOS
XMLTE BLT WEN nlt VSS sg13_lv_nmos w=3u l=0.13u ng=10
* BLT data nMOS on NB, as XMLTE; with it off in idle, about 0.3 nA/um from the line at ff
XMLTD nlt NB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=10
* BLB enable nMOS on WEN, as XMLTE
XMLBE BLB WEN nlb VSS sg13_lv_nmos w=3u l=0.13u ng=10
* BLB data nMOS on NT, as XMLTD
XMLBD nlb NT VSS VSS sg13_lv_nmos w=3u l=0.13u ng=10
.ends rk_wdrv
