* rk_sa: sense amplifier of one column: isolation gates and a cross-coupled latch.
* XMIT/XMIB (nMOS, gates on ISO at 0..VPP) join BLT to SAT and BLB to SAB while the signal develops;
* ISO falls at sense enable, so the latch neither loads the bit lines during regeneration nor
* fights a write (ISO is also low during a write). The latch: pMOS pair sources on SPL (bulk VPP),
* nMOS pair sources on SNL (bulk VSS). Idle: SPL = SNL = VHALF (held by rk_sad), SAT/SAB follow the
* bit lines at VHALF, so no device of the block carries current. Sense: ISO falls, rk_sad pulls SPL to
* VPP (the pMOS pair, gate-source about 0.8 V from VHALF, regenerates first), then SNL to VSS.
* Polarity: BLT above BLB gives SAT = VPP, SAB = 0.
* Short channels; the pMOS pair, which decides first, carries most of the area for offset.
.subckt rk_sa BLT BLB ISO SAT SAB SPL SNL VPP VSS
* isolation: 0.3 um, about 10 kOhm at gate 1.2 V, source 0.4 V: 40 ps against the latch node; small junction on the line
XMIT BLT ISO SAT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* same as XMIT
XMIB BLB ISO SAB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* latch pMOS: 0.8 x 0.13 um (2 fingers): sigma(Vth) 6.8 mV each (Avt 2.2 mV um), decides first
XMPT SAT SAB SPL VPP sg13_lv_pmos w=0.8u l=0.13u ng=2
* same as XMPT (matched pair, common-centroid when drawn)
XMPB SAB SAT SPL VPP sg13_lv_pmos w=0.8u l=0.13u ng=2
* latch nMOS: 0.6 x 0.13 um: sigma(Vth) 14 mV each (Avt 3.9 mV um), engages after the pMOS pair has split the nodes
XMNT SAT SAB SNL VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* same as XMNT (matched pair)
XMNB SAB SAT SNL VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends rk_sa
