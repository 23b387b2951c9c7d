* rk_cell5t: multi-power 5T SRAM cell (after Itoh, Shaik, Amara, ISCAS 2015, section II).
* Ports: BL WL VDH VSL VSS
* I1 (Ml, Md) drives the storage node N1 onto BL through the access nMOS Ma (gate WL at VPP = 1.2 V).
* I2 (Mlb, Mdb) senses N1 and drives N2, the gate of I1. Both inverters run VDH (VDD+0.2) to
* VSL (0.2 V): the cell keeps VDD across it. nMOS bulks on VSS, so VSL back-biases Md and Mdb by
* 0.2 V; pMOS wells on VDH. In hold Ma's gate-source bias is negative in both states (WL at 0,
* source at VSL or at VDD/2).
* Sizes chosen from the device survey (docs/devices.md) and the one-cell runs (docs/cell.md):
* - write 1 is the hard case: Ma must lift N1 from VSL past I2's trip (which sits in weak inversion
*   near VSL + VDD/2) against Md, whose gate sits at VDH; the kit's halo implants make a longer
*   nMOS stronger (lower Vth) but leakier, so Md stays minimum and Ma is wide at a moderate L.
* - every off device in hold sees the full VDD: the devices that are off in a stored state are kept
*   near minimum width, the pMOS long (a longer pMOS here leaks less, unlike the nMOS).
.subckt rk_cell5t BL WL VDH VSL VSS
* Ma: access. W/L 1.0/0.35, about 2.5x Md's W/L: a written 1 gets N1 past I2's trip at tt, ff and
* fs; L = 0.35 um lowers Vth (reverse short-channel effect) for write-1 headroom with 0.6 V of
* source-bulk bias; wider lifts N1 little more and kicks N1 harder when the word line rises
* (read-0 disturb, docs/cell.md).
XMa  N1 WL BL  VSS sg13_lv_nmos w=1u    l=0.35u ng=1
* Md: I1 pull-down, minimum: it fights the write of a 1; 0.15/0.13 is the weakest and least
* leaky nMOS per device (off in a stored 1: about 0.2 nA at ff, 85 C with the 0.2 V back-bias).
XMd  N1 N2 VSL VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* Ml: I1 pull-up; holds N1 against Ma during a read of a 1 (Ma at Vgs about 0.8 V).
* L = 0.35 um cuts its off-current (stored 0) about 5x against L = 0.13 um.
XMl  N1 N2 VDH VDH sg13_lv_pmos w=0.4u  l=0.35u ng=1
* Mdb: I2 pull-down, two 0.15 um fingers at L = 0.18 um: narrow fingers and the slightly longer
* channel lower its Vth, so I2 turns N2 over in about 1.7 ns at tt when a written 1 lifts N1 to
* about 0.65 V (I2 works near or below threshold). Cost: about 1.1 nA off-current in a stored 0 at
* ff, 85 C, and I2's trip falls to about VDD/2 + 0.06 V there (read-0 disturb margin).
XMdb N2 N1 VSL VSS sg13_lv_nmos w=0.3u  l=0.18u ng=2
* Mlb: I2 pull-up, weak and long: lowers I2's trip toward a written 1 and leaks about 50 pA.
XMlb N2 N1 VDH VDH sg13_lv_pmos w=0.15u l=1u    ng=1
.ends rk_cell5t
