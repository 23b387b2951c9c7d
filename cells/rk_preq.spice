* rk_preq: bit-line precharge and equalizer of one column
* Three nMOS on PRE (0..VPP): XMPT and XMPB tie each line to VHALF, XMEQ shorts the pair. PRE high
* (idle and the end of an access) holds both lines at VDD/2.
.subckt rk_preq BLT BLB PRE VHALF VSS
* --- tie each line to VHALF
* 0.3 um: about 11 kOhm at 0.2 V overdrive (ss, 0 C); a small drain junction on the line
XMPT BLT PRE VHALF VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* same as XMPT, the pair is symmetric
XMPB BLB PRE VHALF VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* --- share the pair's charge
* equalizer: same size; after a write its source sits at 0 V, so it is the strongest of the three
XMEQ BLT PRE BLB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends rk_preq
