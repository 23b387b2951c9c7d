* rk_wdrv: write driver of one column (all at VDD). Ports D A3 WEN BLT BLB VDD VSS.
* D (registered data), A3 (latched half select), WEN (write enable), all 0..VDD.
* X = D xor A3. WEN = 1: BLT = X, BLB = not X (the selected half's line gets D, the reference line
* not D). WEN = 0: both lines released (every line device off), left to rk_preq.
* Structure: PT = not(WEN and X) and PB = not(WEN and not X) are complex gates on D, A3 and their
* complements DB, A3B, whose nMOS networks share one WEN nMOS (node M).
*   BLT: pull-up pMOS XMUT on PT (low only while writing X = 1); pull-down XMLTE (gate WEN, next to
*        the line) over XMLTD (gate PT, next to VSS): on only while writing X = 0.
*   BLB: the same with PB (XMUB, XMLBE, XMLBD).
* WEN turns the pull-downs on without waiting for PT/PB. In idle PT = PB = VDD and WEN = 0, so the
* gates of the devices on the lines sit at their rails and do not move when D or A3 change: no charge
* is kicked into a line during a read.
* Why one pull-up pMOS per line (not a header/switch stack or a clocked inverter): the pull-up sets
* both the write-1 strength and the idle leakage (the off pMOS sees VDD - VHALF); at that VDS a stack
* of two off pMOS of twice the width leaks about as much as one device of equal on-resistance, and a
* clocked inverter leaves one line's enable pMOS alone off in idle (its data pMOS is on), which leaks
* 1.5 times more for the same on-resistance.
* Timing: D and A3 settle before WEN (D from CLK, WEN after ISO has fallen). WEN -> PT/PB (one gate,
* three nMOS in series) -> pull-up; WEN -> pull-down enable directly (for the line that goes high, its
* pull-down is on until PT/PB has fallen: a short dip). WEN falling releases both lines within one gate.
* WEN input load about 16 fF per column (WEN device, two pull-down enables, two pMOS).
* Sizing: the line devices are sized to write the cell, whose pull-down Md sinks 16-28 uA from the line
* during a write of 1; this puts the block's hold current at about 9 nA at ff 85 C, over its 1.5 nA
* target (docs/blocks/column.md, Failures).
.subckt rk_wdrv D A3 WEN BLT BLB VDD VSS
* --- DB = not D: drives two 2.4 um nMOS and two pMOS gates of PT/PB (about 6 fF)
* pMOS 0.6/0.35: 8 uA at ss, 0.4 nA off at ff (L 0.35 leaks 5x less than L 0.13); it also holds DB
* up while the 2.4 um data channels below it fall (their coupling pulled a weaker one down 0.1 V)
XMDP DB D VDD VDD sg13_lv_pmos w=0.6u l=0.35u ng=1
* nMOS stack of two 0.3/0.13: off in idle when D = 0, stacked for 0.12 nA instead of 0.4 nA
XMDN1 DB D ndb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* second of the stack
XMDN2 ndb D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* --- A3B = not A3 and A3I = not A3B: a local buffer, so the shared A3 line (16 columns, the
* decoder and the output stages) sees only this inverter's gates (about 1.5 fF a column, not the
* 10 fF of the branch devices: a heavier A3 line settled 2 ns after CLK at tt and let two word lines
* rise together in the first read after a write to the other half; docs/failures.md)
* A3B inverter: drives two 2.4 um nMOS and two 0.3 um pMOS (about 7 fF); pMOS 1.2/0.35 (off-current
* about 0.8 nA at ff), nMOS a stack of two 0.6/0.13
XMAP A3B A3 VDD VDD sg13_lv_pmos w=1.2u l=0.35u ng=2
* stacked nMOS of the A3B inverter
XMAN1 A3B A3 nab VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
* second of the stack
XMAN2 nab A3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
* A3I inverter (the buffered A3): the same load and sizes as the A3B inverter
XMAIP A3I A3B VDD VDD sg13_lv_pmos w=1.2u l=0.35u ng=2
* stacked nMOS of the A3I inverter
XMAIN1 A3I A3B nai VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
* second of the stack
XMAIN2 nai A3B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
* --- PT = not(WEN and (D xor A3)); load: XMUT gate (3 x 0.35 um) and XMLTD gate, about 19 fF
* pull-up on WEN = 0 (releases BLT when WEN falls): 0.6/0.13, idle on (no off-state leakage)
XMPTW PT WEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* holds PT high while writing X = 0 with D = A3 = 0: series pair, 0.3/0.13 (static hold only)
XMPT1 npt1 D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* second of the pair
XMPT2 PT A3I npt1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* holds PT high while writing X = 0 with D = A3 = 1 (DB = A3B = 0)
XMPT3 npt3 DB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* second of the pair
XMPT4 PT A3B npt3 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* pull-down, branch D = 1, A3 = 0: 2.4/0.13, three in series with the WEN device (19 fF at ss)
XMPT5 PT D npt5 VSS sg13_lv_nmos w=2.4u l=0.13u ng=8
* its A3B device
XMPT6 npt5 A3B M VSS sg13_lv_nmos w=2.4u l=0.13u ng=8
* pull-down, branch D = 0, A3 = 1
XMPT7 PT DB npt7 VSS sg13_lv_nmos w=2.4u l=0.13u ng=8
* its A3 device
XMPT8 npt7 A3I M VSS sg13_lv_nmos w=2.4u l=0.13u ng=8
* --- PB = not(WEN and not(D xor A3)), as PT with the other two branches
XMPBW PB WEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* holds PB high while writing X = 1 with D = 0, A3 = 1 (D = 0, A3B = 0)
XMPB1 npb1 D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* second of the pair
XMPB2 PB A3B npb1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* holds PB high while writing X = 1 with D = 1, A3 = 0 (DB = 0, A3 = 0)
XMPB3 npb3 DB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* second of the pair
XMPB4 PB A3I npb3 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* pull-down, branch D = 1, A3 = 1
XMPB5 PB D npb5 VSS sg13_lv_nmos w=2.4u l=0.13u ng=8
* its A3 device
XMPB6 npb5 A3I M VSS sg13_lv_nmos w=2.4u l=0.13u ng=8
* pull-down, branch D = 0, A3 = 0
XMPB7 PB DB npb7 VSS sg13_lv_nmos w=2.4u l=0.13u ng=8
* its A3B device
XMPB8 npb7 A3B M VSS sg13_lv_nmos w=2.4u l=0.13u ng=8
* --- shared WEN device under PT and PB: exactly one data branch joins M to PT or PB, so in idle one
* off nMOS holds M (near VDD - Vt) from VSS. Single, 2.4 um: three devices in series discharge PT or
* PB (about 19 fF) at ss; a stack of two here left PT/PB falling for 1 ns at ss 0 C (Failures)
XMW1 M WEN VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=8
* --- line devices. pull-up pMOS: 3/0.35 in two 1.5 um fingers (wide fingers leak least per unit of
* on-conductance; L 0.35 is near the best on-resistance per leakage on this kit): about 4 kOhm at
* ss 0 C, 3 kOhm at tt (the cell's write of 1 needs about 3 kOhm at tt); off in idle at VDD - VHALF,
* about 1.3 nA at ff 85 C each
XMUT BLT PT VDD VDD sg13_lv_pmos w=3u l=0.35u ng=2
* BLB pull-up, as XMUT
XMUB BLB PB VDD VDD sg13_lv_pmos w=3u l=0.35u ng=2
* BLT pull-down: enable nMOS on WEN next to the line, 3/0.13 (ten 0.3 um fingers), in series with ...
XMLTE BLT WEN nlt VSS sg13_lv_nmos w=3u l=0.13u ng=10
* ... the data nMOS on PT next to VSS (PT stays high while writing X = 0): about 2 kOhm for the pair
* at ss; 1 um pairs stalled at 0.3-0.4 V against the cell's Ml at ss. In idle PT = 1, so the enable
* device alone is off at VDD - VHALF: it draws about 2.9 nA from the line at ff 85 C, of which the
* pull-up's 1.3 nA into the same line is the part that costs no extra supply current
XMLTD nlt PT VSS VSS sg13_lv_nmos w=3u l=0.13u ng=10
* BLB pull-down enable, as XMLTE
XMLBE BLB WEN nlb VSS sg13_lv_nmos w=3u l=0.13u ng=10
* BLB pull-down data nMOS on PB, as XMLTD
XMLBD nlb PB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=10
.ends rk_wdrv
