* rk_wrep: write replica of one array half (ends the assisted write)
* A cell like rk_cell5t on the half's switched rails VDHX/VSLX, written with a 1 (the slow polarity)
* on every write of its half: its line is the half's WA, its word line RWL. Reset to 0 while PRE is
* high. Its N2 falling (the flip) is sensed at VDD: WD rises, and the controller ends WA with it in
* one gate and the word line in four and the decoder. Sizes tried and figures: doc/blocks/rk_wrep.md.
.subckt rk_wrep WA RWL PRE WD VDHX VSLX VDD VSS
* --- flip: rk_cell5t's devices on the half's rails, Md, Ml, Mlb at twice the cell's width, Mdb stronger still
XMa  N1 RWL WA  VSS  sg13_lv_nmos w=1.2u  l=0.35u ng=1  $ access as the cell's, 1.2/0.35: one more cell's gate on RWL (2 um here put SE 0.08 ns later in a read at ss)
XMd  N1 N2  VSLX VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ the cell's Md at twice its width (the replica's own mismatch halved in area terms)
XMl  N1 N2  VDHX VDHX sg13_lv_pmos w=0.8u  l=0.35u ng=1  $ the cell's Ml at twice its width
XMdb N2 N1  VSLX VSS  sg13_lv_nmos w=6u    l=0.18u ng=2  $ I2 pull-down 6/0.18 (cell 0.3): N2 carries the sense pMOS, so the replica flips with a nominal cell and WA falls one detection (about 0.7 ns at ss) after it, past the slowest mismatch run
XMlb N2 N1  VDHX VDHX sg13_lv_pmos w=0.3u  l=1u    ng=1  $ the cell's Mlb at twice its width
* --- reset to 0 while PRE is high (between accesses): N1 to VSLX, N2 up; state-consistent, no current in hold
XMr  N1 PRE VSLX VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ 1.0-1.2 V of gate drive: beats Ml at once; idles on with no voltage across it
XMs  VDHX PRE N2 VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ lifts N2 toward VPP - Vth at PRE's rise (the weak Mlb alone takes ns); idles on with no voltage across it
* --- sense the flip: N2 falls from VDD (rails shifted) toward VSS; WD about 45 fF (wire, the controller's gates)
XDp  WD  N2 VDD VDD  sg13_lv_pmos w=5u    l=0.13u ng=1  $ 5 um: WD (about 45 fF: wire, the controller's gates) up within about 0.25 ns of N2's fall at ss; idles off hard (N2 at VDH, 0.2 V above its source)
XDn  WD  N2 VSS VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ holds WD low while N2 is high
XDr  WD  PRE VSS VSS sg13_lv_nmos w=1u    l=0.13u ng=1  $ ends WD at PRE's rise (1.2 V of gate drive), before the next access; holds it low in idle
.ends rk_wrep
