* rk_dlat: data latch of one column (also the controller's TSE latch)
* A gated set-reset latch on one clock line: transparent while LCKN is high (DL follows D), closed
* while LCKN is low (both gating NANDs give 1, the NAND pair keeps DL). LCKN falls three stages after
* the CLK pin (rk_ctrl: LCKA, LCKP, LCKN); D reaches the gating NANDs through three inverters (the
* reset) or four (the set), the input's matched delay.
* Sized for hold current: the column's data has until WEN. Ports, timing and sizes tried: doc/blocks/column.md.
.subckt rk_dlat D LCKN DL VDD VSS
* --- delay D by two inverters, the match of LCKN's two stages after the controller's LCKA
XI1N1 D1 D i1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ delay stage, 0.5 um nMOS stacked (off with D = 0: about 0.2 nA at ff, a single 0.3 um 0.41)
XI1N2 i1 D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ second of the stack
XI1P D1 D VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1   $ minimum, L 0.2 (off with D = 1: 0.43 nA at ff, L 0.13 1.16; L 0.35 was too slow at ss for the set-up)
XI2N1 D2 D1 i2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ delay stage, stacked as the first
XI2N2 i2 D1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ second of the stack
XI2P D2 D1 VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1  $ minimum, L 0.2 (off with D = 0)
* --- split: DB (reset side, one more stage), DD (set side, two more)
XIBN1 DB D2 ib VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ the reset side's last delay stage, 0.5 um nMOS stacked
XIBN2 ib D2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ second of the stack
XIBP DB D2 VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1   $ minimum, L 0.2 (off with D = 1)
XIDN1 DD DB id VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ set side's second stage, 0.5 um nMOS stacked
XIDN2 id DB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ second of the stack
XIDP DD DB VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1  $ minimum, L 0.2 (off with D = 0)
* --- gate the set and reset with LCKN (SN = not(DD.LCKN), RN = not(DB.LCKN)); LCKN's device at the output,
* the data device twice (one of a stack of two leaks as much as a single device while LCKN is on)
XSN1 SN LCKN sn1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1  $ LCKN, 0.4 um: the one device per gate the close has to turn off
XSN2 sn1 DD sn2 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1  $ data, stacked, 0.4 um (SN falls within the set-up at ss)
XSN3 sn2 DD VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1  $ data twice: off with D = 0 while LCKN is on (idle), 0.12 nA at ff against 0.41 for one
XSP1 SN LCKN VDD VDD sg13_lv_pmos w=0.3u l=0.35u ng=1  $ releases SN on the close (not timed), minimum, L 0.35 (off in idle)
XSP2 SN DD VDD VDD sg13_lv_pmos w=0.3u l=0.35u ng=1  $ releases SN when D falls, minimum; L 0.35 (off with D = 1)
XRN1 RN LCKN rn1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1  $ LCKN, 0.4 um, as the set side
XRN2 rn1 DB rn2 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1  $ data, stacked, 0.4 um
XRN3 rn2 DB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1  $ data twice, as the set side
XRP1 RN LCKN VDD VDD sg13_lv_pmos w=0.3u l=0.35u ng=1  $ releases RN on the close, minimum, L 0.35 (off in idle)
XRP2 RN DB VDD VDD sg13_lv_pmos w=0.3u l=0.35u ng=1  $ minimum, L 0.35 (off with D = 0)
* --- keep: NAND pair DL = not(SN.DLB), DLB = not(RN.DL); DL drives a write driver's data gates and wire (about 10 fF)
XQN1 DL SN q1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ stack 0.6 um: DL (10 fF) falls within about 0.5 ns at ss; off in idle as a stack
XQN2 q1 DLB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ second of the stack
XQP1 DL SN VDD VDD sg13_lv_pmos w=0.6u l=0.2u ng=1  $ sets DL (10 fF); 0.6/0.2 um: off with D = 0, about 0.9 nA at ff (0.6/0.13 um: 2.3 nA; 0.4/0.35 um missed the set-up at ss)
XQP2 DL DLB VDD VDD sg13_lv_pmos w=0.3u l=0.35u ng=1  $ keeps DL high, minimum, L 0.35 (off while DL is low)
XBN1 DLB RN b1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ DLB (internal) stack, minimum
XBN2 b1 DL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ second of the stack
XBP1 DLB RN VDD VDD sg13_lv_pmos w=0.4u l=0.2u ng=1  $ resets: DLB rises when RN falls; 0.4/0.2 um (off with D = 1)
XBP2 DLB DL VDD VDD sg13_lv_pmos w=0.3u l=0.35u ng=1  $ keeps DLB high, minimum, L 0.35
.ends rk_dlat
