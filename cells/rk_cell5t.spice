* rk_cell5t: multi-power 5T SRAM cell
* After Itoh, Shaik, Amara (ISCAS 2015, section II). I1 (Ml, Md) drives N1 onto BL through Ma (WL at
* VPP); I2 (Mlb, Mdb) senses N1 and drives N2. Both run VDH to VSL: the cell keeps VDD across it.
.subckt rk_cell5t BL WL VDH VSL VSS
* Ma: access, 1.2/0.35: a written 1 gets N1 past I2's trip; at 1.0 um the array's slowest written 1s at ss
* 0 C flipped 0.7 ns after a nominal cell, past the write replica's end of the assist; L 0.35 for a
* lower Vth under back-bias
XMa  N1 WL BL  VSS sg13_lv_nmos w=1.2u  l=0.35u ng=1
* Md: I1 pull-down, minimum 0.15/0.13: it fights the write of a 1; the weakest and least leaky nMOS
XMd  N1 N2 VSL VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* Ml: I1 pull-up, holds N1 against Ma in a read of 1; L 0.35 cuts its off-current about 5x
XMl  N1 N2 VDH VDH sg13_lv_pmos w=0.4u  l=0.35u ng=1
* Mdb: I2 pull-down, two 0.15 um fingers at L 0.18: a lower Vth, so I2 turns N2 over sooner in a write
XMdb N2 N1 VSL VSS sg13_lv_nmos w=0.3u  l=0.18u ng=2
* Mlb: I2 pull-up, weak and long: lowers I2's trip toward a written 1 and leaks about 50 pA
XMlb N2 N1 VDH VDH sg13_lv_pmos w=0.15u l=1u    ng=1
.ends rk_cell5t
