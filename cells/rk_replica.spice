* rk_replica: dummy-column timing for sense enable.
* Ports: RWL TSEL PRE SE VDD VDH VSL VPP VSS
* A dummy bit line DBL with about a real bit line's load is precharged to VDD by a pMOS while PRE
* (VPP level) is high. When the replica word line RWL rises with the selected word line, one dummy
* path (Ma, then a long nMOS, both gates on RWL) discharges DBL toward VSL; a first stage on VPP
* trips once DBL is near mid-swing between VDD and VSL (about 0.47 V) and two VDD inverters give SE
* (VDD level). SE stays high until PRE rises again (S1 is then reset and DBL precharged).
* Why this form (R14): the earlier cut bottomed DBL at VSL and detected it with a VDD inverter, whose
* pMOS saw only VDD - VSL = 0.55 V at ss 0 C: SE came about 5 ns after the word line. Here the
* first stage's pMOS sits on VPP (1.0 V of gate drive once DBL is at VSL) and its trip is set
* against VPP and the nMOS threshold, not against VDD.
* Why the dummy's pull-down is gated by RWL (not by VDH as a cell's Md): the read of 0 needs about
* the same time at ss 0.75 V as at ss 0.85 V or tt for a usable split (1.2-1.7 ns at ss 0.75 V, the
* line's headroom VDD/2 - VSL being smallest there), while a dummy with the cell's Md (gate drive
* VDD - VSL, near threshold at ss 0 C) runs 2.5-4 times faster at tt and ff than at ss 0.75 V and
* would fire SE before 110 mV of split there. A long nMOS under 1.0-1.2 V of gate drive is nearly
* independent of VDD and of the corner (WL -> SE 1.27-1.31 ns at ss 0.75 and 0.85 V, 0.94-1.22 ns at
* tt, ff, sf, fs).
* It stores nothing (no latch), so the VDD-precharged line cannot write it (DR1).
* K: one dummy path; its strength (Md1's length) sets WL -> SE at ss 0.75 V 0 C to about 1.3 ns.
* TSEL = 1 (test) adds a second, weaker path (Md4 three times as long): SE about 20% earlier.
* VDH is not used by this cut (kept in the port list).
* Figures and runs: docs/blocks/rk_replica.md (benches/blocks/replica_track.sp).
.subckt rk_replica RWL TSEL PRE SE VDD VDH VSL VPP VSS
* --- the dummy path (K = 1) ---
* Ma1 as the cell's Ma: same drain junction on DBL and same gate load on RWL as a selected cell
XMa1 DBL RWL X1  VSS sg13_lv_nmos w=1u l=0.35u
* Md1: the timing device. Gate on RWL (VPP): drive independent of VDD. Source on VSL: DBL floors at
* VSL as a read-0 line does, and in hold its gate-source is -0.2 V (the off pair leaks about 0.01 nA
* at ff 85 C; the same pair to VSS leaks about 3 nA). L = 0.5 um sets WL -> SE about 1.3 ns at ss 0 C.
XMd1 X1  RWL VSL VSS sg13_lv_nmos w=0.15u l=0.5u
* X1 reset to VSL while PRE is high: RWL's fall kicks X1 to about -0.3 V, and without the reset the
* next access started from wherever X1 had recovered to (WL -> SE 1.32 ns for a first access,
* 1.23 ns for one 14 ns after another, at ss 0.75 V)
XMr1 X1  PRE VSL VSS sg13_lv_nmos w=0.15u l=0.13u
* --- the test step: a weaker second path, enabled by TSEL (VDD level) ---
* Ma4 as Ma1 (one more access drain on DBL)
XMa4 DBL RWL X4  VSS sg13_lv_nmos w=1u l=0.35u
* Md4: three times Md1's length: about a fifth more current, SE about 20% earlier
XMd4 X4  RWL Y4  VSS sg13_lv_nmos w=0.15u l=1.5u
* X4 reset to VSL while PRE is high, as X1 (also keeps Ma4 at -0.2 V gate-source in hold)
XMr4 X4  PRE VSL VSS sg13_lv_nmos w=0.15u l=0.13u
* Mt4: the enable, to VSS so that its gate has the full VDD (to VSL it saw only 0.55 V at ss 0 C and
* gave no step); wide so that Md4, not the enable, sets the step
XMt4 Y4  TSEL VSS VSS sg13_lv_nmos w=1u l=0.13u
* --- load: five idle access transistors (gate at VSS, source VSL) copy the rest of a real line's
* drains; with Ma1, Ma4 and the detector's gates about a real line's load ---
XMo1 DBL VSS VSL VSS sg13_lv_nmos w=1u l=0.35u
XMo2 DBL VSS VSL VSS sg13_lv_nmos w=1u l=0.35u
XMo3 DBL VSS VSL VSS sg13_lv_nmos w=1u l=0.35u
XMo4 DBL VSS VSL VSS sg13_lv_nmos w=1u l=0.35u
XMo5 DBL VSS VSL VSS sg13_lv_nmos w=1u l=0.35u
* Metal2 over eight cell heights (about 12 um at 0.2 fF/um) plus the column periphery's junctions
* (about 3 fF): an estimated wire load; to be set from the extracted bit line (R11).
CDBL DBL VSS 5f
* --- precharge to VDD: PRE (VPP level) inverted at VDD drives the pMOS gate ---
* the inverter's pMOS sees Vsg = VDD - 1.2 V < 0 while PRE is high: no crowbar current
XMpi_p PREB PRE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMpi_n PREB PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* pMOS 1.0/0.13: returns DBL from below VSL to VDD within about 1 ns at ss
XMpre DBL PREB VDD VDD sg13_lv_pmos w=1u l=0.13u
* --- detector, first stage on VPP ---
* header: off in idle (gate PRE at VPP = its source), so the stage draws nothing from VPP in hold;
* on through the access. On top, so that PRE's rise kicks H, not S1.
XMsh  H  PRE VPP VPP sg13_lv_pmos w=1u l=0.13u
* input pMOS: 0.4 um against Ms1n's 1.0 um puts the trip near 0.47 V on DBL (about mid-swing
* between VDD and VSL at 0.75 V); 1.0 V of gate drive once DBL is at VSL
XMs1p S1 DBL H   VPP sg13_lv_pmos w=0.4u l=0.13u
* holds S1 low while DBL is at VDD against the input pMOS's VPP - VDD (0.35-0.45 V) of drive
XMs1n S1 DBL VSS VSS sg13_lv_nmos w=1u l=0.13u
* reset on PRE: S1 low as soon as PRE rises (SE falls within about 1.3 ns at ss instead of 2 ns, and
* S1 no longer floats up to 1.5 V when the header turns off)
XMsr  S1 PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* --- two VDD inverters to SE ---
* S1 swings 0 to VPP: a 0.3 um nMOS has 1.2 V of drive; off in idle (about 0.4 nA at ff 85 C)
XMs2p S2 S1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMs2n S2 S1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* output pMOS drives the controller's SE input and its wire (about 12 fF); off in idle: L = 0.18
* leaks about 1.3 nA at ff 85 C where 0.13 leaked about 3.4 nA
XMs3p SE S2 VDD VDD sg13_lv_pmos w=1.2u l=0.18u
XMs3n SE S2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends rk_replica
