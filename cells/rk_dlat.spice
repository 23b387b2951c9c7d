* rk_dlat: data latch of one column (also the controller's TSE latch)
* A gated set-reset latch on one clock line: transparent while LCKN is high (DL follows D), closed
* while LCKN is low (both gating NANDs give 1, the NAND pair keeps DL). LCKN falls three stages after
* the CLK pin (rk_ctrl: LCKA, LCKP, LCKN); D reaches the gating NANDs through three inverters (the
* reset) or four (the set), the input's matched delay.
* Sized for hold current: the column's data has until WEN. Ports, timing and sizes tried: doc/blocks/column.md.
.subckt rk_dlat D LCKN DL VDD VSS
* --- delay D by two inverters, the match of LCKN's two stages after the controller's LCKA
XI1N D1 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ delay stage, minimum
XI1P D1 D VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1   $ minimum, L 0.2 (off with D = 1)
XI2N D2 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ delay stage, minimum
XI2P D2 D1 VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1  $ minimum, L 0.2 (off with D = 0)
* --- split: DB (reset side, one more stage), DD (set side, two more)
XIBN DB D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ 0.3 um: the reset side's last delay stage
XIBP DB D2 VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1   $ 0.3/0.2 um; L 0.2 for idle leakage (off with D = 1)
XIDN DD DB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ set side's second stage, minimum
XIDP DD DB VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1  $ minimum, L 0.2 (off with D = 0)
* --- gate the set and reset with LCKN (SN = not(DD.LCKN), RN = not(DB.LCKN)); LCKN's device at the output
XSN1 SN LCKN sn1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1  $ LCKN, 0.4 um: the one device per gate the close has to turn off
XSN2 sn1 DD VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1  $ data, stacked
XSP1 SN LCKN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  $ releases SN on the close (not timed), minimum
XSP2 SN DD VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1  $ releases SN when D falls, minimum; L 0.2 (off while SN is high)
XRN1 RN LCKN rn1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1  $ LCKN, 0.4 um, as the set side
XRN2 rn1 DB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1  $ data, stacked
XRP1 RN LCKN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  $ releases RN on the close, minimum
XRP2 RN DB VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1  $ minimum, L 0.2
* --- keep: NAND pair DL = not(SN.DLB), DLB = not(RN.DL); DL drives a write driver's data gates and wire (about 10 fF)
XQN1 DL SN q1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ stack 0.6 um: DL (10 fF) falls within about 0.5 ns at ss
XQN2 q1 DLB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ second of the stack
XQP1 DL SN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1  $ sets DL: 0.6 um into 10 fF
XQP2 DL DLB VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1  $ keeps DL high, minimum, L 0.2 (off while DL is low)
XBN1 DLB RN b1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ DLB (internal) stack, minimum
XBN2 b1 DL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ second of the stack
XBP1 DLB RN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  $ resets: DLB rises when RN falls
XBP2 DLB DL VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1  $ keeps DLB high, minimum, L 0.2
.ends rk_dlat
