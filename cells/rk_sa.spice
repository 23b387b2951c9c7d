* rk_sa: sense amplifier of one column
* ISO joins BLT/BLB to the latch nodes SAT/SAB while the signal develops; the cross-coupled latch on
* SPL (pMOS) and SNL (nMOS), driven by rk_sad, resolves BLT above BLB as SAT = VPP, SAB = 0.
.subckt rk_sa BLT BLB ISO SAT SAB SPL SNL VPP VSS
* --- isolate the latch from the lines once ISO falls (sense enable, and every write)
* isolation: 0.3 um, about 10 kOhm at gate 1.2 V, source 0.4 V: 40 ps against the latch node; small junction on the line
XMIT BLT ISO SAT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* same as XMIT
XMIB BLB ISO SAB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* --- regenerate: the pMOS pair first (most of the area, for offset), then the nMOS pair
* latch pMOS: 0.8 x 0.13 um (2 fingers): sigma(Vth) 6.8 mV each (Avt 2.2 mV um), decides first
XMPT SAT SAB SPL VPP sg13_lv_pmos w=0.8u l=0.13u ng=2
* same as XMPT (matched pair, common-centroid when drawn)
XMPB SAB SAT SPL VPP sg13_lv_pmos w=0.8u l=0.13u ng=2
* latch nMOS: 0.6 x 0.13 um: sigma(Vth) 14 mV each (Avt 3.9 mV um), engages after the pMOS pair has split the nodes
XMNT SAT SAB SNL VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* same as XMNT (matched pair)
XMNB SAB SAT SNL VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends rk_sa
