* rk_replica: dummy-column timing for sense enable.
* Ports: RWL TSEL PRE SE VDD VDH VSL VPP VSS
* A dummy bit line DBL with a real bit line's load (eight access-transistor drains of rk_cell5t and
* the Metal2 of eight cell heights) is precharged to VDD by a pMOS while PRE is high. When the
* replica word line RWL rises with the selected word line, K = 2 stateless dummy cells discharge
* it toward VSL; a skewed inverter detects about half swing and, buffered, raises SE (VDD level).
* SE stays high until PRE precharges DBL again. TSEL = 1 (test) joins one more dummy cell through
* a CMOS switch: the line falls about a third faster and SE fires one replica step early.
* A dummy cell is the cell's Ma and Md alone, Md's gate tied to VDH: it stores nothing, so it can
* neither be written by the VDD-precharged line nor stop discharging it (an active cell would be
* written to 1 by a line at VDD under a 1.2 V word line and stop firing SE from the next access).
* The pMOS precharge (not nMOS) takes DBL to the full VDD, so the first access fires like the rest.
* K is set by the slower read polarity at its worst run, at 0.75 and 0.85 V (docs/cell.md).
.subckt rk_replica RWL TSEL PRE SE VDD VDH VSL VPP VSS
* --- K = 2 stateless dummy cells, sized as rk_cell5t's Ma and Md ---
XMa1 DBL RWL X1 VSS sg13_lv_nmos w=1u l=0.35u
XMd1 X1  VDH VSL VSS sg13_lv_nmos w=0.15u l=0.13u
XMa2 DBL RWL X2 VSS sg13_lv_nmos w=1u l=0.35u
XMd2 X2  VDH VSL VSS sg13_lv_nmos w=0.15u l=0.13u
* --- the test step: one more dummy cell, joined by a CMOS switch on TSEL ---
XMa3 DT  RWL X3 VSS sg13_lv_nmos w=1u l=0.35u
XMd3 X3  VDH VSL VSS sg13_lv_nmos w=0.15u l=0.13u
* switch wide enough (about 2 kohm at ss) not to slow the step it adds
XMtn DBL TSEL  DT VSS sg13_lv_nmos w=0.6u l=0.13u
XMtp DBL TSELB DT VDD sg13_lv_pmos w=1.2u l=0.13u
XMi1p TSELB TSEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMi1n TSELB TSEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* --- load: five idle access transistors (gate at VSS) copy the rest of a real line's drains ---
XMo1 DBL VSS VSL VSS sg13_lv_nmos w=1u l=0.35u
XMo2 DBL VSS VSL VSS sg13_lv_nmos w=1u l=0.35u
XMo3 DBL VSS VSL VSS sg13_lv_nmos w=1u l=0.35u
XMo4 DBL VSS VSL VSS sg13_lv_nmos w=1u l=0.35u
XMo5 DBL VSS VSL VSS sg13_lv_nmos w=1u l=0.35u
* Metal2 over eight cell heights (about 12 um at 0.2 fF/um) plus the column periphery's junctions
* (about 3 fF): an estimated wire load; the replica is not part of the drawn column slice.
CDBL DBL VSS 5f
* --- precharge to VDD: PRE (VPP level) inverted at VDD drives the pMOS gate ---
* the inverter's pMOS sees Vsg = VDD - 1.2 V < 0 while PRE is high: no crowbar current
XMpi_p PREB PRE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMpi_n PREB PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* pMOS 1.0/0.13: returns DBL from about VDD/3 to VDD within 1 ns at ss
XMpre DBL PREB VDD VDD sg13_lv_pmos w=1u l=0.13u
* --- half-swing detector and buffer ---
* first inverter small (light on DBL) and skewed low (nMOS weak) so that it trips near VDD/2
XMs1p S1 DBL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMs1n S1 DBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMs2p S2 S1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMs2n S2 S1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* output stage drives the controller's SE input and its wire (about 10 fF)
XMs3p SE S2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMs3n SE S2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends rk_replica
