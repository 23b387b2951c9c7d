# Design failures: cause and fix

Each entry is a failure met while building the first cut, with its cause and what was done. Block
notes (doc/blocks/) hold the details; figures are from the schematic unless marked.

## Cell (rk_cell5t)
1. **Write of 1 failed at every corner but ff/fs with the first sizes** (Ma 0.3-0.6 um wide). Cause:
   I2 trips in weak inversion near VSL + VDD/2 and Md's gate sits at VDH, so Ma must out-drive Md
   with little headroom. Fix: Ma 1.0/0.35 and Mdb at L = 0.18 um (lower threshold). Still open at ss
   and sf 0.75 V 0 C (doc/attempts/write_t90.md).
2. **A wide Ma disturbed reads of 0.** Ma 1.5-2 um kicked N1 of a stored 0 to 0.48-0.58 V when the
   word line rose (gate charge through Ma), within 50 mV of I2's trip at ff. Fix: Ma back to 1.0 um
   and the word-line rise of the real driver (about 200 ps); margin about 100 mV before mismatch.
3. **Leakage with a low-threshold I2.** Mdb at L = 0.25 um leaked 1.2 nA in a stored 0 at ff 85 C.
   Fix: L = 0.18 um in two 0.15 um fingers (1.07 nA), the trade taken for a 1.7 ns write at tt.

## Periphery
4. **Row decoder 2x too slow as first planned** (NAND3 + inverter at VDD, cross-coupled shifter,
   stacked pull-ups: 1.84 ns at ss). Fix: static predecode, WLEN gating at the shifters' feet, a
   split-input shifter, one shared header for the drivers (0.86 ns at ss). doc/blocks/rk_rowdec.md.
5. **Write driver could not reach VDD at ss** (three pMOS in series) and left a line at 0.23 V
   (a slow NOR/AOI chain made X late). Fix: one device from each line to its rail, XOR from the
   complements. Its hold current rose to about 9 nA per column (open). doc/blocks/column.md.
6. **Output stage too slow, then too leaky.** Three-high clocked inverters gave 2.8 ns at ss; the
   set/reset stacks fixed speed (0.61/0.70 ns at ss) at 4.7-4.9 nA of hold current (open).
7. **Controller too slow** (about 40 minimum stages in series: CLK to WLEN 2.0 ns at tt, 5.0 ns at
   ss; an ss access overruns the 10 ns cycle). Open. doc/blocks/rk_ctrl.md.
8. **WEN never reached 50% with 16 write drivers** (260 fF of gate on a 0.9 um driver). Fix: WEN
   driver 4.8 um pMOS / 2.4 um nMOS with a 1.2/0.6 um predriver.
9. **Flip-flop leakage** (clocked-inverter latches, 1.3-2.0 nA). Fix: transmission-gate latches
   (1.08-1.39 nA). doc/blocks/rk_dff.md.

## Benches and simulation
10. **A deck started from a DC operating point at full supply** although its supplies ramp from 0:
    ngspice takes a source's DC value for the operating point, so the ramp became a step from the DC
    value down to 0 at t = 0 (timestep too small at 0.8 ns). Fix: supplies written as PWL alone; the
    disturb deck sets their DC value with `alter` only for its DC sweep.
11. **Whole-macro transient stopped ('timestep too small', node vdd) at 31-312 ns** with a 200 ps
    step limit, under gear and trapezoidal integration alike, with or without KLU, tighter reltol,
    itl4 = 100, rshunt, or a softer supply network; with trapezoidal integration the input sources'
    currents alternated in sign from step to step (numerical ringing) before the collapse. Fix: a 50 ps
    step limit (gear, reltol 1e-3, KLU), which ran the whole function bench at tt to the end in two
    tests and in CI. The hold deck, with a 1 ns step limit to reach 3 us, still stops at power-up
    (open).
12. **A transient that stopped early still printed `errors = 0`** (the read checks found nothing
    to count). Fix: every macro deck ends with an error exit when the transient did not reach its
    stop time.
13. **Measures across plots**: vectors of a transient are not visible after a DC analysis in the
    same control block (the disturb deck's margins were empty). Fix: values carried as variables.
14. **Two word lines in the first read after a write to the other half** (function at tt: word 0 read
    back as the inverse of word 8). Cause: the shared A3 line carried about 10 fF a column of the
    write driver's branch devices and settled 2 ns after CLK, so the decoder's predecode still held
    the old half when WLEN rose, and the reference line was read through a second cell. Fix: a
    local A3 buffer in rk_wdrv and rk_dout (the line now sees an estimated 1.5 fF a column) and a larger A3
    driver in rk_ctrl; function_tt then read 0 bits wrong.
15. **Macro decks took 15-17 minutes** (schematic, tt, one thread). Cause, from ngspice's run
    statistics (`rusage all`, power deck, first 30 ns at tt): about 25 ms a Newton iteration (about
    3,900 PSP transistors, about 6.5 us each; matrix factor and solve are under 5% of the time), and
    650 time points with 2,242 iterations under the 50 ps step limit. A free step (0.5-2 ns) stops
    the transient during power-up ('timestep too small', node vdd, step 1e-21 s: a Newton failure at
    any step, not a stiff node), and a 200 ps limit stopped the one-column split deck at 49 ns and the
    hold deck at 88 ns. Fix: a 100 ps limit (`.tran 100p STOP 0 100p`), which cuts the iterations by
    about 30% (1,559 in the same 30 ns) and ran the function deck at tt whole (0 bits wrong, SE
    4.52-4.54 ns after CLK against 4.46 ns under 50 ps) in 592 s, and the split deck in 24 s with the
    same figures; `.save` only the nodes a deck reads. What remains is the device count and the number
    of events a cycle (the controller's long chains): the lean periphery and the short controller.
16. **A diagnostic measure voided a run**: an SE that did not fire in its cycle (ss, sf) left its
    `meas` failed, and signoff voids a run whose failed measure other lines use, so the error count of
    function_all at ss and sf was not judged. Fix: diagnostics are sentinel-set, printed only when
    found, and listed by full name in the bench's `may_fail` (signoff matches names exactly: a
    pattern such as `tq_*` is not taken). The read deck printed a stale tcq when the fall edge was not
    found: each Q edge is now counted as missing and its figure is the bound (the rest of the cycle).

## Write assist (rk_railsw, built and benched alone; not yet in the macro)
17. **Rails never moved at ss**: a cross-coupled shifter's 1.2 um nMOS (gate at VDD) lost to a 0.3 um
    pMOS at full 1.2 V drive. Fix: the pull-up starved by a series pMOS gated by WA.
18. **Shift 0.82 ns at ss**: the shifter's slow rise and two VPP inverters onto 30 um switches. Fix:
    GD driven straight from WA by one 16 um nMOS, GH from GD through one VPP inverter.
19. **GD fell 1.07 ns after WA at ss**: three VDD inverters buffering WA, about 0.3 ns each at ss 0 C
    (the two thresholds add up to more than VDD). Fix: no VDD stage on the shift path.
20. **Shift 0.8 ns with WA from one sg13g2_buf_1**: WA carries about 40 fF. The block bench drives WA
    through sg13g2_buf_8, standing in for the controller's driver (open: the controller's WA driver).
21. **A written 1 failed at ss in the column bench**: the write driver's line was still at 0.22 V
    0.66 ns after the word line (its enable goes through three series nMOS). The bench raises WEN
    1.5 ns ahead of the word line; the lean write driver is open.
22. **Stacking GD's pull-down and GH's pull-up for leakage** (two wider devices each): the shift at ss
    missed the 1 ns WA pulse and VPP's hold current rose from 55 to 75 nA (ff 85 C). Undone; VPP hold
    55 nA a switch is open (budget: the VPP domain 80 nA in all).


## Controller, second cut (rk_ctrlf, built and benched alone; not yet in the macro)
23. **A stale end-of-access signal blocked the first access**: symmetric long-channel delay chains
    powered up at random levels and decayed slowly. Fix: delay pairs that delay a rising edge and pass
    a falling one in two short stages.
24. **The write timing chain would flush before the access ended**: it was started from WLEN, which its
    own end signal pulls low. Fix: started from ACTW and PRE sensed low, which last to the access's end.
25. **OLE collapsed to 0.1 ns and 0.2 V**: its width chain started from a slow-edged node and overlapped
    the end pulse. Fix: two kit inverters sharpen that node before the width chain.
26. **ACTW 0.7 ns late at tt**: ACT was buffered before the write split. Fix: a NAND2 straight from ACT
    and a sized inverter.
27. **Latches closed by LCK sat at mid-level for over 15 ns after the supply ramp at ss 0 C**
    (regeneration in weak inversion). Fix: the ME latch is closed by CLK alone, so the first ME=0 edge
    resets ACT; rk_dlat's keeper 0.3 um long.
28. **Measures written with `{vdd}` in `.control` failed silently**. Fix: thresholds taken from the
    supplies' final values.
Open (doc/blocks/rk_ctrlf.md): at ss CLK to WLEN 1.38 ns and SE to SAE 0.8 ns; no word line in the read
of ctrlf_cycle_se14 at ss (cause not found); SAE falls 2.5 ns after OLE at tt; idle VDD 188 nA.


## Column benches without the controller (split, disturb, write)
29. **The column decks inherited the controller's overrun**: with rk_ctrl inside rk_slice1, a read at
    ss got no SE within its cycle, so bl_split had no value at ss (40 of 40 runs voided) and each run
    carried 630 devices of controller and decoder. Fix: rk_slice1 without the controller; the bench
    drives the control lines with fixed times through kit buffers and gates, the replica's SE ends the
    read (17.5 s a run at ss against about 45 s).
30. **Bit lines 83 mV apart before the next word line (ss)**: the bench's ISO and SAE followed SE,
    which falls only once the replica line has recharged, 2 ns after PRE rose; ISO then reconnected the
    latch at full swing just before PRE fell again. Fix: SE gated by the access (ACT), so ISO and SAE
    return with PRE, as in the controller.
31. **Two word lines high in one read (ss)**: the bench changed the address half a cycle before the
    next edge, while the read's word line was still up (the decoder has no latch of its own). Fix: the
    bench holds address and data through each access and changes them 1.5 ns before the next edge.

## Controller, second cut at the slow corner (rk_ctrlf; block benches ctrlf_cycle*.sp)
32. **The read after a write got no word line (ss 0 C)**: the write ended 8.9 ns after CLK and its end
    signal stayed on while the delay pairs flushed (0.5-0.7 ns each at ss); at the read's edge the
    set and reset of the access latch fought, DONE (set by the end) blocked the start, and LCK (a kit
    or2_2 on a buffered ACT) fell 1.8 ns after ACT, so the read was latched as a write. Fix: the
    write timed from the replica word line RWL (a new port), the end pulls ACT down directly, DONE set
    at the start, LCK from a NOR on ACT itself, faster latches.
33. **A 0.3 ns ME=0 clock pulse right after the supply ramp reached the pin as a 0.53 V runt** through
    the kit buffer (ss) and left the ME latch at mid-level. Fix (bench): the first edge at 5 ns, a
    0.75 ns pulse.
34. **Power-up deadlock**: the write timer's node powers up low, which asserted "write done"; through
    ACT's reset this is negative feedback and settled at mid-level at ss. Fix: "write done" also
    requires a write access in progress.
35. **Kit cells too slow at ss 0.75 V 0 C**: and3_1 about 1 ns, the or2_2 LCK gate 1.8 ns, nor2_2 gave
    OLE a 0.39 V runt. Fix: own sized gates.
36. **The bench's SE stand-in fired 2.5-2.7 ns after RWL at ss instead of 1.4** (kit gates in the
    stand-in). Fix: its line delay cut; it now measures and prints 1.64 ns.
37. **rk_dlat of stacked minimum devices took 2.3 ns from LCK to its output at ss**, so a read's
    address arrived after its edge. Fix: upsized, single devices in its first inverter (its idle
    current rose).
38. **The assist window ended after the word line (ss)**: WAT came through a heavily loaded inverter.
    Fix: WAT's gate driven from the timer node directly.

## Replica, second cut (rk_replica; block bench replica_track.sp)
39. **SE about 5 ns after the word line at ss** (the detector's first pMOS saw only VDD - VSL): a first
    stage on VDH gated by PRE gave 1.55 ns with K = 3 but changed 2.05x between 0.75 and 0.85 V. Fix:
    the detector's first stage on VPP, tripping at mid-swing with 1.0 V of drive.
40. **Cell-style dummies fired too early away from ss** (107-115 mV at tt, ff; 89 mV at sf): they run
    near threshold at ss 0 C and speed up 2.5-4x elsewhere. Fix: the dummy path is Ma over a long
    nMOS gated by RWL, whose drive hardly depends on VDD or corner (K = 1).
41. **The test step (TSE) gave 1-5%** through a drain-side CMOS switch, 0% with TSEL on a dummy's gate.
    Fix: an enable to VSS under a weak long device: 19-28% earlier.
42. **The dummy pair ending at VSS leaked 2.9 nA at ff 85 C** (long nMOS leak more on this kit). Fix:
    its source on VSL: 0.01 nA.
43. **The first stage's output floated to 1.51 V when PRE rose.** Fix: a header on top and a reset on
    PRE (peak 1.24 V).
44. **SE's timing depended on the previous access** (1.32 against 1.23 ns): RWL's fall kicked the
    dummy's inner node to -0.32 V. Fix: that node reset to VSL on PRE.
45. **Idle current read from a window right after PRE rose caught decaying transients.** Fix: hold
    taken from the state before the first access, the post-access window shown beside it.

## Lean column periphery (rk_wdrv with the shared header rk_wdhdr, rk_dout; block benches col_*.sp)
46. **A footed-domino crossbar in the write driver was too slow**: PT/PB took 1.3 ns to fall at ss,
    the crossbar's inner nodes resting near VDD - Vt. Fix: the WEN stacks on top, the crossbar to
    VSS (0.5 ns).
47. **The header's level shifter stuck**: its node sat at 0.9 V at ss (0.15/0.35 pMOS against 0.6 um
    nMOS); with a 0.15/1 pMOS it never came back after a write. Fix: a 2 um nMOS stack against
    0.15/0.5, and two VPP inverters so that the shifter's load stays small.
48. **The pull-down's data gate on NT = not PB** (R13 taken literally) rose 0.9 ns after WEN at ss and
    the write of 0 failed. Fix: two WEN nMOS over a data nMOS on PT/PB.
49. **VDW collapsed to 0.27-0.38 V** when PT/PB fell before the header was on; an nMOS capacitor made
    it worse (its gate current held VDW low in hold). Fix: a 1 pF MIM capacitor on VDW.
50. **A 64 um header left the written-1 line 62 mV lower at ss.** Fix: 128 um and 3.5 um pull-ups.
51. **rk_dout's Q rose 1.17 ns after OLE at ss** (XMQP 1.5/0.35, one keeper nMOS). Fix: XMQP 2/0.25 and
    a stacked keeper nMOS: 0.79 ns (budget 0.7: open).

## The second-cut controller, lean column and new replica in the macro
52. **No Q edge in any read at tt (whole-macro read deck)**: OLE, from a NOR sized for 30 fF, reached
    only 0.28-0.5 V into sixteen output stages. Fix: a two-inverter OLE buffer.
53. **A written 1 fell back at tt in the macro**: the write word line (1.5 ns, timed from RWL) ended
    before the sixteen-column WEN had lifted the bit line (WEN rises with the word line, and the
    driver first pulls both lines down). Fix: the write timer's device 3 um long (word line 3.1 ns at
    tt in the block bench).
54. **Q fell only to 0.25-0.32 V in a read of 0 with the lean output stage**: the OLE pulse (one short
    delay pair) was too short for its reset stack. Fix: that pair 0.2 um long.

## Slices, write assist in the macro, third-cut controller
55. **The first write after power-up wrote the wrong value** (column benches and slicerw at ss, and
    the macro's function deck at ss: all 9 wrong bits in the first word written): VDW, the write
    pull-ups' supply from rk_wdhdr, sat at 0.06 V from power-up, the header's gate fell about 2 ns
    after WEN, and meanwhile the pull-up pMOS conducted backwards and pulled the written line down to
    VDW. Fix: rk_wdrv's pull-downs on WEN over NB = not PB (NT = not PT), the line going high never
    dips, and the write's word line waits for WEN (rk_ctrl); the pull-ups still turn on before the
    header (open: the flip then takes 1.45 ns after the word line and relies on its length).
56. **The written line dipped before rising** (0.36 to 0.15 V at ss, 0.7 ns): its pull-down stayed on
    until PT had fallen. Fix: as in 55.
57. **A word line that fell during a slow flip undid it**: with a 1.57 ns pulse the falling word line
    kicked N1 down 0.3 V in mid-flip. Fix: the write word line stays up about 2.05 ns after its rise at
    ss (bench and controller).
58. **Diagnostics of the write bench voided a run**: new crossings (flip, WA edges, rails) not in
    may_fail voided the row when a write of 1 did not flip. Fix: listed in the bench's may_fail.
59. **The rails returned 0.78 ns after WA fell** (rk_railsw, ss): the return went through a VDD
    inverter and a shifted node. Fix: GD's pull-up one 16/0.18 um pMOS on WA, GH's nMOS 16 um: 0.27 ns.
60. **A stacked GD pull-down in the rail switch** (tried for VPP hold: 41 nA) shifted the rails 1.06 ns
    after WA in the column: too late. Not kept.
61. **The word line rose with WA** in the macro's write (WA from PRE sensed, the word line one gate
    later): the rails shift about 0.85 ns after WA, so the flip started on unshifted rails. Fix: the
    write's WLEN waits for WEN (WH in WLEN's gate); WA then rises 1.25-1.87 ns before the word line at ss.
62. **The controller's first try at that wait** (WA sensed through a NOR, two inverters and two
    AOI stages into WLOK) took 2.7 ns at ss (rising AOI outputs through series pMOS at 0.75 V, 0 C)
    and the write ran to 8.8 ns after CLK, so the next read started late. Fix: WH as one series device
    in WLEN's own gate.
63. **Q took the OR of every word read at tt** (function deck, 114 bits wrong with the third-cut
    controller): OLE came 0.35 ns after SAE, before the latch had split, so rk_dout's set path
    discharged SB on both values; and the 0.64 ns OLE pulse left a reset Q at 0.29 V, which the keeper
    pulled back. Fix: OLE two inverters later and wider (XE2 L 0.6 um).
64. **Loading the CLK pin slowed its own edge** (controller, ss): a wide stack on CLK made the kit
    buf_1's edge about 0.8 ns and a power-up pulse arrived as a runt. Fix: CLK drives only PRE's
    stack, one inverter and the no-op reset; the rest hangs on CLKD.
65. **ACT came up set after the supply ramp** (tt, ff, sf, fs) and ran an access before the first
    edge. Fix: a high-trip feedback inverter and a 0.15/2 um always-on sink on ACT.
66. **A read after a write got the wrong row at ss**: the stacked AL3 driver and a slow LCK/latch path
    passed the address too late. Fix: those drivers unstacked.
67. **A free or 200 ps step stopped the macro decks** ('timestep too small', node vdd) after a Newton
    failure at a 260-400 ps step inside an access, not at power-up; not the supplies (ideal ones too),
    not KLU, not itl4 (ngspice 45 spends about 100 iterations a retry whatever itl4 says). Kept: the
    100 ps limit (doc/sim-cost.md).
68. **chgtol 1e-13 moved edges** (SE 24-39 ps in the function deck, disturb's N1 minimum 6 mV) and
    stopped the hold deck at 69 ns: it is used only on the pattern and power decks (about 18% fewer
    Newton iterations there).
69. **The function deck stopped inside a read** ('timestep too small', node vdd) under the 100 ps limit
    once the rail switches and the third-cut controller were in: at 228 ns at tt and ss with the
    default chgtol, at 268 ns (sf) and 289 ns (ss) with chgtol 1e-13, each time between SAE and OLE.
    Fix: a 50 ps limit on the long whole-macro decks (function, speed200, pattern, power): the
    function deck ran whole at tt (0 bits), ss and sf. The cause inside the read is not found.
70. **The first word written after power-up reads back wrong at ss** (function deck, 5 bits, 50 ps):
    VDW (rk_wdhdr) is still near 0 V when the write drivers' pull-ups turn on (failure 55): open. The
    fix planned: the drivers' enable taken from the header once it is on (an output of rk_wdhdr), so
    no pull-up turns on into a low VDW, after power-up or after a long hold. The cause was another
    one (73): the header's lateness is fixed too (72).
71. **The disturb deck stopped in one mismatch run** (ff 85 C, run 36 of 40 in the CI run of
    3f9879f: 'timestep too small', node vdd, at 17.7 ns, inside the first write): the row was 'not
    measured' and CI failed. The column and slice decks ran with the default chgtol. Fix: chgtol
    1e-13 on them too, as on the whole-macro decks; that run then gave 259.6 and 177.2 mV.
72. **The write header followed WEN** (failures 55, 70): its gate fell about 1.2 ns after WEN at ss,
    so after power-up or a long hold the pull-ups turned on into a low VDW. Fix: the header's input is
    HE = MEL or ACT from rk_ctrl (one NAND of MELB and ACTN): the header is on from ME's set-up
    before the edge and through every access, off only in hold (ME = 0). The column benches raise HE
    1.5 ns before the first edge. Split at ss, runs 1-8 (`signoff sim ... split --corner ss
    --samples 8`): no failed first write (run 7 had given -132 mV), read of 1 298-318 mV.
73. **The first read after a write found its lines unequalized at ss** (the function deck's 5 wrong
    bits at ss, word 0: the first read after the sixteen writes, not the first write, as 55 and 70
    had it). A diagnostic copy of the function deck at ss showed each written column's lines at
    0.67 and 0.42 V (VHALF 0.375) when the next access's PRE fell: WEN (about 600 fF) fell through a
    6 um nMOS in about 1.5 ns and the drivers' pull-ups were still on (PT low) while PRE had already
    risen, so the precharge fought them; the read of 1 on a line left low by the write before read
    0. A four-access copy (write, write, read, read) gave 5 wrong bits with the old controller and
    0 with the fix: XWEN's nMOS 20 um (on in idle: no hold cost) and XWNX's pMOS 6 um, so WEN falls
    0.7 ns earlier against the word line's fall (ctrl_cycle at ss).
74. **Faster WEN fall exposed the WE latch's lateness** (ctrl_cycle at ss): WH = NOR(WELB, WEN) rose
    once WEN had fallen while WELB, from the WE latch that reopens only when the write's ACT falls,
    was still low; the next read's WLEN waited for it (CLK to WL 2.40 ns against 1.87), and in a
    write after a read WELB fell late and the write's WLEN rose before WEN (a 0.9 ns glitch). Fix:
    XIWE (WELB) 1 um nMOS and 2 um pMOS: no glitch; CLK to WL of a read after a write 2.03 ns, a
    write's end 7.62 ns (both about 0.15 ns later than before 73, and over their budgets: the input
    latches reopen at the access's end and take about 2 ns at ss, the open item controller-speed).
75. **The controller's hold deck read stacks before they had settled** (ctrl_hold.sp, ff 85 C): 10-30
    ns after ME fell the inner nodes of stacked devices were still moving (they settle over
    microseconds), so the deck gave VPP 45.7 nA where 2-3 us later it is 19.8 nA (PRE's CLK device
    16.8 against 6.0 nA; an apparent 11.6 nA of gate-induced drain leakage in WLEN's gate was 0.3 nA
    settled). Fix: ctrl_hold_long.sp averages over 2-3 us, as hold.sp does.
76. **A VPP pull-up gated from VDD ends a low pulse early**: with its source at VPP it turns on as soon
    as its VDD-level gate dips below about VPP - |Vtp|, near VDD, not at mid-rail; a VPP-level
    WATB/WABB tried for VDD hold current (8.6 nA less) ended WA 0.25-0.45 ns early at ss. Not kept.
77. **A wider gate on a latch output slowed the latch**: 8 um on WEL (the WE latch's output) made it
    pass WE 0.2 ns later at ss and the next read's word line waited. Kept at 4 um.
78. **The write's end shorted the driven pair** (power deck at tt, split by block in a
    flattened copy of it with per-block supply sources, not kept: the write header's VDD 60.8 uW): WREND, which ended WEN, is a pulse
    that ends with ACT; WEN then fell only after PRE had risen (about 1 ns at tt), and the bit-line
    equalizer shorted the pair the drivers still held at 0 and VDD, about 0.9 pC a write. The same
    overlap left the lines unequalized at ss (73). Fix: WEN ends from WENDB, with WAT/WAB and before
    the word line falls (WENDB stays low until WX is reset, so WEN cannot come back), and ACT's write
    reset is a stack with WEN sensed low (XACRL, XWNL), so PRE rises only after the drivers are off.
    Power at tt 0.263 -> 0.216 mW on the controller of c5e6772 (header VDD 12.7 uW). Ending WEN from
    WREND or WLB and waiting for it delayed PRE 0.2-1.1 ns at tt and 0.9 ns at ss: not kept.
79. **Two word lines at 200 MHz** (speed_200, a stretch row, tt; a copy of the speed200 deck saving the word lines): in
    the read of word 0 right after the write of word 15, WL8 and WL0 both rose: the address latches
    open only when the access's ACT falls (4.3 ns after CLK at tt) and AL3's latch and its 90 fF
    buffer take 1.2 ns, so AL3 arrives with WLEN. 9 bits wrong (22 before 78). Open: an earlier
    latch opening or a faster AL3 path.
80. **Two word lines in the first read after a write at ss** (function deck at ss, 9 bits wrong in
    the read of word 0 after the write of word 15; pattern at ss, 32 bits; read deck at ss 0 C, the
    read of word 5 after a write returned word 12): with ACT's write reset waiting for WEN sensed
    low (78), ACT fell later in the macro, the input latches reopened later, and AL3 (the last
    address bit through its 90 fF buffer) fell 0.5-1 ns after the next edge, with WLEN already up:
    a diagnostic copy of the function deck at ss showed both lines of each column rise in that read
    (row 8 selected for a moment beside row 0). Fix: ACT's write reset from WREND alone again; WEN
    still ends from WENDB with WA, about 2 ns before PRE rises, so the drivers are off by then.

81. **A block bench left on a retired level** (`benches/blocks/replica_track.sp`, found by `make
    crossings`: 'unknown subckt ... rk_column' at every corner): the move to sixteen rk_slice tiles
    retired rk_column, and the replica's block bench kept instantiating it, so it had not run since.
    Fix: the deck instantiates the column periphery of rk_slice1 (rk_wdhdr, rk_dlat, rk_wdrv,
    rk_preq, rk_sa, rk_sad, rk_dout, the slice's SA-node and SA-rail loads); it runs at every
    crossing (doc/crossings.md).
82. **Looser Newton tolerances made the 50 ps decks stop** (a stress deck of ten reads with
    mismatch, gear under 50 ps, reltol 5e-3, vntol 1 mV, abstol 10 pA: 'timestep too small' in 1 of
    9 runs, at tt seed 1, a draw that ran whole with reltol 1e-3). The tolerances were meant to cut
    the bit-count decks' iterations by 12-14%; they also let a Newton attempt diverge as the sense
    amplifiers regenerate. Fix: those decks integrate with the trapezoidal rule under 65 ps (39 runs
    of the same stress deck whole; doc/sim-cost.md, section 7).
83. **The trapezoidal rule under 65 ps stopped the pattern deck at ss** (CI run of commit 3d7aa0f on a
    clean clone, pattern at ss 0.75 V 0 C: 'timestep too small' at 129.2 ns, node vdd, 4.2 ns after
    the edge of a read, as the sense amplifiers regenerate). The setting had run 39 mismatch runs of
    a ten-read stress deck whole (82); the macro decks' own reads still found a step the Newton
    attempt could not take. Fix: the bit-count decks back on gear under 50 ps with reltol 1e-3, the
    setting under which no CI run has stopped; the simulation budget stays unmet (signoff/pending,
    sim-cost; doc/attempts/sim-cost.md, attempt 4).
84. **A shorter VM sweep voided a disturb run** (CI run of 89ea5aa on a clean clone, read_disturb at
    ff 85 C, mismatch draw 24: 'The operating point could not be simulated successfully'). To save
    iterations the two DC sweeps of each read cell's I2 had been cut to 10 mV steps from 0.25 V; the
    second sweep's first operating point, the read-0 cell's N1 held at 0.25 V through the 1 ohm probe,
    failed gmin and source stepping and the transient fallback (singular matrix). Fix: the sweeps
    start at 0.1 V in 5 mV steps again, as in every earlier CI run.

## Write replica (rk_wrep) and the write's end
85. **The word line outlasted WA by 2.4 ns and the next write found no word line**
    (benches/blocks/wrep_write.sp at ss 0.75 V 0 C, schematic): with WA ended by the replica's flip
    but the word line still ended from WX through WEND, WLOK, WLB and WLEN, the write ended 9.4-9.9 ns
    after CLK; the next access started late and a write of the bottom half got no word line. Fix:
    the replica's flip (WDT, WDB) pulls WLOK low directly, so the word line falls about 1 ns after WA.
86. **The replica's flip held WX low into the next access** (same deck): its N2 rose again only
    through the weak Mlb, so WD stayed high about 4 ns after the write and fought WX's reset; the next
    write's WEN and word line waited. Fix: at PRE's rise XMs lifts N2 and XDr pulls WD low.
87. **WA rose after the word line** (same deck): (a) WX's pull-down stacks, gated also by the half
    selects SELT/SELB, loaded their 0.3/0.6 um NOR, which then rose over 3 ns; (b) a WA driver with
    24 um of pMOS on the NAND's output slowed that output's fall. The rails shifted after the word
    line, the cells flipped 1.5-1.7 ns after it and t90 read 2.5-2.75 ns. Fix: the stacks on WD
    alone; the driver's pMOS on the NAND as before (8/0.25), with WD's series pMOS (12/0.13) at the
    rail.
88. **Nine bits wrong in the read of word 0 after the write of word 15** (`signoff sim signoff/rakel.toml
    function --corner ss`, 0.75 V 0 C, schematic, the replica with access 2/0.35 and I2 pull-down
    1.2/0.18): failure 80's signature. In wrep_write.sp with mismatch (sample 10001 of seed 1, an
    earlier sizing) the read after a write got both word lines: the address latch passed A3 with
    the read's WLEN, the write having ended about 0.1-0.15 ns later than with the timer (the
    write-done latch WX, set from the flip, let WENDB fall only as the word line fell, and the
    replicas' 4 um access gates slowed RWL). First fix, not enough: the replica's devices at twice
    the cell's width, its access device as the cell's (1/0.35), I2's pull-down 6/0.18 (write done
    7.82-7.84 ns after CLK in wrep_write.sp at ss against the timer's 7.72-7.78 in the same deck):
    the function deck at ss still read word 0 with 9 bits wrong. Fix: WREND's series pMOS 4 um and
    ACT's write reset 6 um: the write ends 7.67-7.70 ns after CLK in wrep_write.sp at ss.

## Column decks run by the controller
89. **Lumped loads on the controller's lines raised a second word line** (`benches/split.sp` with
    rk_ctrl in the deck and the other fifteen columns as capacitors, fifteen times one column's charge
    from `benches/blocks/col_loads.sp`; ss 0.75 V 0 C, no mismatch, 2026-12-25): in the read of row 0
    right after the write of row 8 (A3 alone changes), AL3 fell 0.56 ns after CLK and WLEN rose
    0.38 ns later, and WL8 rose to 1.22 V beside WL0 (the read-1 split read 356.8 mV, WL to SE 0.89 ns).
    The macro itself, typed through `harness` with the cycles idle, idle, write 0, write 8, read 0,
    read 8 at the same corner, dropped AL3 0.43 ns after CLK and raised no second line (WL8 0.7 mV;
    WL to SE 1.056 ns, split 309.6 mV; 0 bits wrong). With 50 fF on AL3 and 10 fF on LCK the
    column deck raised no second line either: the charge-equivalent capacitors made AL3 about 0.12 ns
    slower than the real gates. Fix: the other fifteen columns are one copy of the column with the
    multiplier m = 15 in rk_slice1 (every control line carries the real devices): AL3 0.42 ns after CLK,
    WLEN 0.93 ns, the write's ACT reset 7.65 ns after its edge (the macro: 0.43, 0.92, 7.66), WL8
    0.7 mV, WL to SE 1.060 ns, split 310.9 mV. The margin itself is thin: in the macro AL3 settles
    0.50 ns before WLEN rises in a read after a write at ss 0 C, and 0.38 ns was not enough.
90. **A multiplier on a subcircuit whose leaves do not declare it stopped ngspice** ('Mismatch: 0
    formal but 1 actual params'). First `rk_slice ... m=15` (under `scripts/spsim`): m reached rk_slice's
    own instances of rk_cell5t, rk_wdrv and the rest as a parameter they do not declare. Then the
    leaves themselves with m = 15 ran under `scripts/spsim` but stopped every run of `signoff sim`:
    signoff's cells file holds rk_cell5t, rk_wdrv, rk_preq, rk_sa, rk_sad and rk_dlat twice (each leaf,
    and again under the level that uses it), the second definition is ignored, and m again reached the
    leaf as a parameter (rk_dout, defined once, took m). Fix: rk_slice1 carries each leaf of the copy
    under its own name (NAME_m, read from the leaf's file by cells/gen/gen_levels.py), defined once,
    so that m multiplies the kit devices inside.
91. **A second word line in the read after a write of the other half, in 12 of 40 mismatch draws at
    ss** (`signoff sim signoff/rakel.toml split --corner ss --samples 40`, CI's seeds, commit 5afd878's
    circuit: rk_ctrl with the RWL timer, the column under the controller with the other fifteen
    columns' copy; schematic, ss 0.75 V 0 C, 2026-12-25): in the read of row 0 right after the write
    of row 8 (A3 alone changes) WL8 rose to 1.21-1.22 V beside WL0 in draws 1, 4, 6, 8, 9, 12, 19, 23,
    25, 27, 38 and 40 (below 1 mV in the other 28, and below 1 mV in every read of row 8, which
    follows a read). Draw 6 rerun with the lines saved: AL3 fell 0.57 ns after CLK and WLEN rose
    0.34 ns later (nominal: 0.42 and 0.50 ns). The read of 1 then splits 259-400 mV against 285-331
    mV in the other draws: the row's figure, the read of 0, is not moved. No write was disturbed: in
    the write deck's writes (the write of row 0 also follows a write of row 8) the other half's
    word line stayed low and every written cell started from the opposite value, since a write's
    word line waits for WEN. The same cause as failures 80 and 88: the address latches reopen
    only when the write's ACT falls (7.65 ns after CLK at ss), and AL3, through its latch and its
    driver into about 140 fF, settles only 0.4-0.5 ns before the next read's WLEN. Open: an earlier
    reopening of the address latches, a faster AL3 path, or WLEN held until the predecode has
    settled; the column decks print `other_half_wl_max_TAG_v` for each access.

## Input latches closed from the first stage after CLK (timing at the pins)
92. **The input latches held their inputs only from about 3 ns after CLK at ss** (design review R16;
    scripts/pins on commit 06bfcde's circuit, whole macro at ss 0.75 V 0 C: every hold trial up to
    2.80 ns at the pins failed, 48-56 bits; at ff 0.85 V 85 C hold 0 failed, 64 bits). LCK = CLKD or
    ACT came four stages after the pin through a 0.6 um NOR pull-down and a stacked L 0.2 pull-up into
    about 45 fF, sized for leakage, then each latch's local LCKB. Fix: gated set-reset latches on one
    clock line; LCKA = NOR(CLK, ACT), the first stage after the pin, closes the controller's latches,
    LCKN two inverters later the column latches, each input reaching its gating through matched
    inverters (doc/pins.md).
93. **One latch clock for all 23 latches reopened too slowly** (scripts/pins_block at ss 0.75 V 0 C,
    first cut of the fix): LCKN = NOR(CLK, ACT) on about 50 fF, pulled up through a 0.6 um CLK pMOS in
    series, rose from 0.16 to 0.58 V in the 3 ns after the power-up reset, and the column latches had
    not taken their data by the edge. Fix: the controller's latches on a light LCKA, the column
    latches on LCKN buffered from it (doc/attempts/pins.md, attempts 1-2).
94. **A read after a write gave 0xFFFF at ss with the inputs changing after the edge** (scripts/pins
    hold trial 0.1 ns, ss 0.75 V 0 C, 3db473a's circuit with the latches' leakage sizes: read c4, the
    first read after a write, 8 bits wrong; on 3db473a itself every read gave 0x0000, 56 bits, with
    every access latching its address, WE and data right: that run saved no controller node and its
    cause was not traced; a222a6c's circuit reads every word right in the same trial). The
    latches reopen only when the write ends (ACT's fall, about 7.5 ns after CLK); LCKA's 3 + 1 um
    series pull-up took about 0.6 ns more to reach VDD/2, the address then passed its latch late, and
    the word line rose 1.3 ns after WLEN while the replica's SE came on time: too little split.
    Fix: LCKA's series pull-up 6 + 2 um (ctrl_cycle.sp at ss: CLK to RWL of the read after a write
    1.87 ns, from 1.99 ns; 1.79 ns before the change of latches).

## The column decks' power-up with the new input latches
95. **No word line in 19 of 40 write runs at ss 0 C** (`signoff sim signoff/rakel.toml write --corner ss
    --samples 40`, CI's seeds, this commit's circuit after the column decks under the controller met
    the gated set-reset input latches; schematic, 2026-12-25): the column decks started their first
    access at the first edge after the supply ramp, with no ME = 0 cycle. Draw 2, rerun with the
    controller's nodes saved: ACT came out of the ramp near 0.3-0.5 V and was still 0.26 V at the
    first edge (5 ns), so LCKA = NOR(CLK, ACT) had sat at a mid level and the WE latch's NAND pair
    held WEL at 0.38-0.45 V through the whole run; ACT then set, PRE fell, but the write's WEN and
    word line never came in the first writes, and in the checked write WA rose and the rails shifted
    with no word line (the written N1 went to 0 V with VSLX). The macro decks give two ME = 0 cycles
    after power-up (the architecture's power-up), whose first edge resets ACT directly (the no-op
    reset). Fix: the column decks give one ME = 0 cycle before the first access (COL_IDLE = 1 in
    benches/gen/gen_benches.py); the datasheet's power-up keeps two.

## tcq over its limit after the write replica and the new input latches
96. **tcq 6.139 ns at ss 0.75 V 0 C against 6 ns** (`signoff sim signoff/rakel.toml read --corner ss`,
    commit b16b56d's circuit, schematic, 2026-12-25; 6.141 ns on 37cb174's in the CI run of that
    commit, stopped before its end): CLK at 55.57 ns, SAE at 59.32 ns, the sense amplifier resolved at
    59.87 ns and Q rose at 61.71 ns; 5.584 ns at 85 C. The same deck gave 5.890 ns on 4d8fcf6 (the input
    latches closed from the first stage after CLK, before the write replica) and the CI run of c25a4cf
    5.83 ns. Known since: the write replicas' access gates on RWL put SE about 0.09 ns later at ss
    (doc/blocks/rk_wrep.md). The rest (about 0.16 ns) was not traced to a change. Open (signoff/pending,
    tcq): the replica word line's load (the write replicas driven from their own copy of the row
    driver), and the 1.84 ns from the resolve to Q against the architecture's 0.7 ns for OLE to Q.

## The write judged over the array's cells
97. **A written 1 passed 90 % 2.057 ns after its word line at ss 0.75 V 0 C** (`signoff sim
    signoff/rakel.toml write --corner ss --samples 40`, CI's seeds, the write bench on the whole macro
    judging every flipped cell, commit a923dc7's circuit, schematic, 2026-12-26; 1 of 1,276 values
    over 2 ns): the column bench had judged one written cell a draw (row 0 of column 0, the other
    fifteen columns one copy with m = 15), so its 40 draws sampled 40 cells; over the array's cells
    (16 written 1s a draw) the slowest flipped up to 1.59 ns after the word line, after the write
    replica had ended WA (draw 23: WA at 1.502 ns, column 13 of row 0 flipped at 1.588 ns and passed
    90 % at 2.057 ns). Cause: the write replica flips with a nominal cell and WA
    falls one detection (about 0.7 ns) later, while the slowest cells of 128 a half flip up to 0.7 ns
    after a nominal one; and such a cell fights the write driver's pull-up, which left the written
    line 50-60 mV under VDD (5/0.13 um, about 1.4 kOhm at ss), so once the rails had returned its N1
    rose to 90 % slowly (0.47 ns after the flip). Fixes: the write bench now runs the whole macro and
    judges every cell a write flips (benches/write.sp; the row write_lands counts those that do not
    hold the value); the write driver's pull-ups 10/0.13 um (half the resistance against the cell):
    the same 40 draws then give t90 at most 1.976 ns and every cell written, though in 2 of 80
    writes the slowest cell still flips after WA's fall (by 0.030 and 0.003 ns) and lands on the
    returning rails (doc/attempts/write_t90.md, attempts 12-15; signoff/pending, wrep-margin).

## Found in the CI run of 7b75c11
98. **The planted fault's patch did not apply** (CI run of 7b75c11: `patch exited with 1: 1 out of 1
    hunk FAILED`, cells/rk_dout.spice): since commit 750ed9d rewrote the netlists in the house style,
    the patch's context (its line numbers and the comment lines around the two select devices) no
    longer matched, so the patched read bench had not been run; signoff listed it as open under
    rakel:faults. Fix: the patch made again against today's rk_dout.spice, the same two device lines
    swapped (tests/faults/dout_half_select_swapped.patch; `patch -p1 --dry-run` applies it to a
    clean clone).
99. **The function deck at ff stopped at 317 ns** (CI run of 7b75c11, function at ff 0.85 V 85 C:
    'timestep too small', node vdd, in a read as the sense amplifiers start; the bench printed no
    count and function_all failed): the write driver's 10 um pull-ups changed the deck's step
    sequence, and a Newton attempt diverged where the earlier circuit's had not (kit notes: the same
    stop, met before under 100 ps). Rerun of that run's own deck with one option changed: itl4 100
    stopped at the same time; vntol 1e-5, reltol 2e-3, abstol 1e-11 or a 40 ps limit each ran whole
    with 0 bits wrong. Fix: the function and speed200 decks take vntol 10 uV (OPTIONS_FUNCTION in
    benches/gen/gen_benches.py), far under any figure's resolution.

## Found in the write bench over the array's cells (after failure 97's fix)
100. **The slowest written 1 still flipped after the write replica ended the assist** (`signoff sim
    signoff/rakel.toml write --corner ss --samples 40`, CI's seeds, ss 0.75 V 0 C, the circuit of
    failure 97's fix): in 2 of 80 writes the slowest cell flipped after WA's fall (draw 23 by
    0.030 ns, draw 31 by 0.003 ns) and landed only on the returning rails. Cause: with the cell's
    access at 1.0/0.35 the array's slowest written 1s flipped up to 0.7 ns behind a nominal cell
    (1.55 ns after the word line), and WA's window between that tail and the normal cells' 90 %
    point at 2 ns was narrower than the write replica's own spread (WA 1.46-1.70 ns). A faster rail
    return, a four-times replica and a minimum-length timer each failed to widen it
    (doc/attempts/write_t90.md, attempts 17-19). Fix: the cell's access 1.2/0.35, the write and read
    replicas' access with it: the slowest flip 1.29 ns, at least 0.191 ns before WA's fall in every
    write, t90 1.897 ns (attempt 20).
