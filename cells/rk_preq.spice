* rk_preq: bit-line precharge and equalizer of one column (open pair BLT/BLB).
* Three nMOS with their gates on PRE (0..VPP = 1.2 V): XMPT and XMPB tie each line to VHALF,
* XMEQ shorts the pair. PRE high (idle and end of cycle) holds both lines at VDD/2; PRE falls
* before the word line rises and rises again after WLEN and WEN have fallen.
* A write leaves the pair at VDD/0, a read at VHALF + split/VHALF: XMEQ shares the charge at once,
* XMPT/XMPB then pull the common level to VHALF. At ss 0.75 V 0 C the gate-source is about 0.8 V
* but the overdrive only about 0.2 V (body effect at source 0.375 V); 0.3 um gives about 11 kOhm
* each, i.e. a 0.15 ns time constant on 12 fF, enough for 5 mV in 1.5 ns after a 300 mV read.
* Timing: settle measured from PRE rising (benches/blocks/col_preq.sp, col_write.sp).
.subckt rk_preq BLT BLB PRE VHALF VSS
* 0.3 um: about 11 kOhm at 0.2 V overdrive (ss, 0 C); a small drain junction on the line
XMPT BLT PRE VHALF VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* same as XMPT, the pair is symmetric
XMPB BLB PRE VHALF VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* equalizer: same size; after a write its source sits at 0 V, so it is the strongest of the three
XMEQ BLT PRE BLB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends rk_preq
