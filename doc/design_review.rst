Design review of Rakel-Halfline: findings, fixes and status
============================================================

This is the project's design-review table: one row per finding, DR1-DR9 from the review of the plan,
R1-R15 from the review of the first cut, R16-R28 from the review of the corners cut and R29 found since, each with its
failing case, its severity, the fix taken (or the reason for none) and the test or run that covers it.
Every figure is from the schematic unless the row says otherwise, and each names the run that made it
(for example "CI run of c25a4cf", the run whose figures README.md gives under Results, or
"ctrl_cycle.sp at ss, doc/crossings.md"); "run for R16" and the like name a deck run for that
finding, outside CI. Severity: high when a binding row or the macro's function fails; medium when a
budget or design target inside a limit is missed, or a check is unsound; low for records, style and
cost.

.. list-table::
   :header-rows: 1
   :widths: 14 24 8 26 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and status

   * - DR1: replica dummies written to 1, SE never fires
     - Any read at tt: a dummy storing 0 is written to 1 by the precharged line, stops discharging,
       and from the second access SE never comes (estimate from the plan).
     - high
     - Stateless dummies (Ma over an RWL-gated long nMOS to VSL) on a line precharged to VDD by a pMOS
       (``cells/rk_replica.spice``).
     - ``benches/function.sp`` prints SE's time in consecutive reads. **closed**: SE fired in the
       timed reads at every corner, 1.85-3.56 ns after CLK, 0 bits wrong (function_all, CI run of
       c25a4cf).

   * - DR2: write-1 / read-0-disturb window empty with a low-skewed I2
     - sf and ss, 0 C: N1 tops out near VPP - Vth(Ma), about 0.55-0.57 V, under I2's trip, so a
       written 1 does not flip with no mismatch; a wider Ma costs read-0 disturb at ff 85 C (estimate
       from the plan).
     - high
     - Cell sizing alone could not open the window (three one-cell attempts, doc/attempts/write_t90.md);
       taken: the write assist, the written half's rails shifted to VDD/VSS while its word line is up
       (rk_railsw, R1).
     - Rows write_t90 and read_disturb. **closed**: write_t90 met, 1.897 ns worst over every written
       cell of 40 draws of the whole macro at ss 0 C; read_disturb met, 132.4 mV worst at ff 85 C (the
       CI run of 58187f3), both with the controller's own edges (R17, R23).

   * - DR3: latch on the bit lines cannot regenerate in budget at ss
     - ss 0 C: latch gates at VDD/2 against a 0.58 V threshold, 2τ about 2.6 ns against 0.8 ns, tcq
       about 6.3 ns (estimate from the plan).
     - high
     - ISO isolation gates between the lines and the latch, off at SE; short-channel latch; SPL to VPP
       first, then SNL to VSS (``cells/rk_sa.spice``, ``rk_sad``).
     - ``benches/read.sp`` prints the SA's resolve time; row tcq. **closed**: resolve 0.57-0.59 ns at
       ss 0 and 85 C against 0.7 ns (R12's split; CI run of 7e52f09); tcq 5.83 ns at ss 0 C (CI run
       of c25a4cf).

   * - DR4: idle latch fights every write
     - A write with the lines at VDD and 0 turns on one latch pMOS and one nMOS: about 25 µA a column,
       about 60 µW at tt, the written 1 sags about 0.1 V at ss (estimate from the plan).
     - medium
     - ISO low through every write (rk_ctrl), DR3's isolation.
     - ``benches/power.sp`` and ``benches/write.sp``. **built**: power 0.220 mW against 0.25 (met,
       CI run of c25a4cf); the column share is not printed apart (the columns share the macro's
       supplies).

   * - DR5: bit-line split budgeted at nominal; the replica tracks neither polarity
     - ss, 40 runs: a weak Md (read of 0) gives 50-65 mV at SE against 80 mV while the replica fires
       at its nominal time (estimate from the plan).
     - high
     - Replica re-timed (detector on VPP, WL to SE under 1.4 ns); the nominal 140 mV for the read of 0
       is not reached: Md at 0.3 um gave 65.8 mV worst but failed the assisted write of 1 in 2-7 of
       40 runs (doc/attempts/bl_split.md, four attempts). Next step: R18.
     - Row bl_split (``benches/split.sp``, both polarities, under the controller). **open**: read of 0
       26.7-133.3 mV, 5 of 40 runs under 80 mV; read of 1 323.3-347.6 mV (the CI run of 7ec3523; the worst draw, 26.7 mV,
       has WL to SE 1.53 ns, not traced). Nominal
       read of 0 at ss 0.75 V: 101 mV at 0 C, 117 mV at 85 C (replica_track.sp, doc/crossings.md).

   * - DR6: hold leakage of the periphery over its share; the budget table did not add up
     - ff 0.85 V 85 C: per-row level shifters and VPP drivers alone reach the 384 nA limit (estimate
       from the plan).
     - high
     - Taken: predecoded level shifters (8, not 16 rows), stacks off in hold, own latches, bench
       drivers on their own supplies, budget re-split; three attempts since
       (doc/attempts/hold_leak.md). The rest needs a hold state that cuts the periphery (R19).
     - Row hold_leak (``benches/hold.sp``, each supply and the split). **open**: 2.61 nA/bit
       against 1.5 (the CI run of 7ec3523; 2.27 in the CI run of c25a4cf, before the input latches of R16).

   * - DR7: write pulse from a VDD delay chain shortest where a write is slowest
     - ff/sf at 0.85 V: a VDD chain runs about 25 % shorter while I2's trip rises with VDD (estimate
       from the plan).
     - high
     - The write's word line is timed from RWL (a cell's access device at 1.2 V), not from a VDD
       chain (rk_ctrl). WA's fall is still a timer: R23.
     - ``ctrl_cycle.sp`` prints the write word line. **closed**: 2.41-2.44 ns at ss 0.75 V 0 C and 1.19-2.15 ns
       at the five crossings; where it is shortest at ss (1.67-1.69 ns, ss 0.85 V 0 C) wa_write.sp
       writes the 1 to 90 % in 1.21 ns (doc/crossings.md).

   * - DR8: verification budget over 30 minutes
     - The plan's ceilings: about 20 whole-macro runs at 8 min and 120 mismatch runs at 1 min, about
       46 min on 8 cores (estimate from the plan).
     - low
     - The plan's ceilings (macro decks of 3 minutes, column decks of 20 s) are not reached: decks
       of 3 minutes need fewer transistors a step or a cheaper model (doc/attempts/sim-cost.md,
       three attempts; R4).
     - CI's run time (README.md, Run times). **open**: 368.4 CPU core-minutes (user time of
       ``.ci/run``) in 3,317 s in the clean-clone CI of 58187f3, against 150.

   * - DR9: no locked row ran the function at the fast corners' own supply
     - pattern_075 forces 0.75 V at every corner, so nothing wrote and read at 0.85 V 85 C, where the
       read-1 headroom is smallest.
     - medium
     - The locked row function_all: every corner at its own VDD (signoff/rakel.limits.toml).
     - **closed**: function_all met, 0 bits at tt, ss, ff, sf and fs (the CI run of 7ec3523, the inputs changing
       0.32 ns after each edge).

   * - R1: a written 1 does not flip at ss or sf, 0 C
     - One-cell bench at ss: N1 stalls at 0.58-0.67 V (three sizings); column bench at ss 0 C: the
       flip took 2.7-4.0 ns in 35 of 40 runs and never came in 5 (CI run of 2c742f7).
     - high
     - Write assist: one rk_railsw per half shifts the written half's rails to VDD/VSS while its word
       line is up (WAT/WAB from rk_ctrl).
     - Rows write_t90 and write_lands (``benches/write.sp``: the whole macro, every cell that a timed
       write flips judged). **closed**: 1.897 ns worst over 40 draws at ss 0 C, every cell written (the
       CI run of 58187f3); nominal t90 under 2 ns at three crossings under the controller
       (doc/crossings.md).

   * - R2: the controller's path is about 40 minimum-size stages
     - ss 0.75 V 0 C: the word line rose 5.0 ns after CLK and a read was not done by the next edge,
       so every 0.75 V row failed.
     - high
     - Third-cut rk_ctrl, hand-written from named gates: input latches on LCK, the access started
       from CLK, CLK to WLEN in two stages, sized gates on the path.
     - ``ctrl_cycle.sp`` and the macro rows. **open**: pattern_075, function_all and tcq met (CI run
       of c25a4cf), but at ss 0.75 V 0 C CLK to WL of a read 1.91 ns against 1.5, SE to SAE 0.57 ns against
       0.3, a write's end 7.48-7.53 ns against 7; at ss 0.75 V 85 C 1.52 and 0.50 ns (ctrl_cycle.sp,
       doc/crossings.md; signoff/pending, controller-speed).

   * - R3: periphery hold leakage over its share; the hold deck never ran
     - ff 0.85 V 85 C: about 9 nA a write driver, 5 nA an output stage, 57 nA (VDD) and 11 nA (VPP)
       of control, against 384 nA for the macro; the hold transient stopped at 0.8 ns.
     - high
     - Block budgets, a lean write driver (R13), fewer and stacked devices in control; the hold deck
       starts from a defined power-up under a 1 ns step limit.
     - Row hold_leak. **open**: the deck runs whole; 2.27 nA/bit, periphery 402 nA (CI run of
       c25a4cf); controller 98-101 nA VDD and 22-25 nA VPP (ctrl_hold_long.sp), each rail switch
       46.5 nA VPP (doc/attempts/hold_leak.md).

   * - R4: simulation costs four times its budget; CI cannot land on a 2-core machine
     - A whole-macro deck took 15-17 min on one thread; CI took 48 min on 8 cores, about 420
       core-minutes, against 120 minutes that a 2-core machine must also meet.
     - low
     - Tried: options, step limits, the cause of the 100 ps stop (a Newton divergence at the sense
       amplifiers' start), the planted fault on a short row (doc/attempts/sim-cost.md,
       doc/sim-cost.md); the bit-count decks are back on gear under 50 ps (doc/failures.md 83).
     - README.md, Run times. **open**: 368.4 CPU core-minutes (user time of ``.ci/run``) in 3,317 s
       on 8 cores against 150 (clean-clone CI of 58187f3; the write bench on the whole macro about
       100 of them, the column decks under the controller R17) (R20).

   * - R5: a diagnostic measure voided the row it sat beside
     - function_all at ss and sf and speed_200 printed "voided: an SE time not measured", so the
       judged error count was lost.
     - medium
     - Diagnostics that may fail are listed in each bench's ``may_fail`` (signoff/rakel.toml) and never
       feed the judged figure.
     - **closed**: SE times, Q edges, SA resolve, the word line's fall, the 90 % point and the split's
       SE are printed when found; every row printed its judged figure (CI run of c25a4cf).

   * - R6: the sense amplifier starts regeneration back-biased
     - ss 0 C: resolve 0.86-0.89 ns in the macro against 0.52-0.55 ns in the block bench and a 0.6 ns
       budget (latch pMOS bulk on VPP, source from VHALF).
     - medium
     - Met through timing (the faster replica; ISO and SAE both started from SE, R12); the pair's
       n-well is still on VPP.
     - ``benches/read.sp`` prints the resolve time. **closed**: 0.57-0.59 ns at ss 0 and 85 C
       against 0.7 ns (CI run of 7e52f09); 0.53-0.57 ns at the ss crossings (col_sense.sp,
       doc/crossings.md).

   * - R7: the controller typed by a script as 255 flat devices
     - A control block is no regular netlist: its gates cannot be found in it.
     - low
     - rk_ctrl hand-written from named gate subcircuits, each with its reason; scripts type only
       regular structure.
     - **closed**: ``cells/rk_ctrl.spice`` in the macro (doc/blocks/rk_ctrl.md); the script-typed
       first cut is retired.

   * - R8: the tile of the macro was not the block to be drawn
     - rk_column and the two array halves were separate levels, so a drawn slice could not replace a
       schematic block without rebuilding the levels above.
     - low
     - rk_slice (8 + 8 cells, rk_preq, rk_sa, rk_sad, rk_wdrv) as the tile, sixteen in the top;
       signoff/slice.toml with its bench slicerw.
     - **built**: slice_rw met on the schematic at tt, ss, ff, sf and fs (CI run of c25a4cf); its row
       on the extracted netlist waits for the layout (signoff/pending, slice_rw).

   * - R9: the write's 90 % point waits for the rails' return
     - ss 0 C, worst run: with the rails shifted N1 reaches only VDD, so t90 is about the word-line
       pulse plus the return, 1.9-2.2 ns (estimate from the first cut).
     - high
     - Rails return once the cells have flipped: WA ended by the half's write replica (rk_wrep, R23),
       1.421-1.623 ns after the word line at ss 0 C over 40 draws; the word line falls after the rails.
     - ``benches/write.sp`` prints each cell's flip and t90, WA and the rails' shift and return.
       **closed**: t90 1.897 ns worst, each half's cells at 90 % 0.27-0.29 ns after WA's fall (the CI
       run of 58187f3; doc/attempts/write_t90.md, attempt 20).

   * - R10: input latches reopen while an access still uses them
     - A read at ss 100 MHz outlasting CLK's high phase, and every access at 200 MHz: A, WE, A3 and D
       go transparent under the running access.
     - high
     - rk_ctrl's latches and the sixteen rk_dlat closed by LCK = CLK or ACT.
     - Function and speed benches change every input as CLK falls. **built**: function_all met (CI
       run of c25a4cf); speed_200 (stretch) 9 bits wrong: the latches reopen at the access's end and
       AL3 arrives with WLEN (doc/failures.md 79). Input hold at the edge: R16.

   * - R11: the drawn slice would not drop in unchanged
     - Reads at ss on the extracted slice: a 25 % heavier bit line cuts the split at SE by about 20 %,
       and the top counts each slice's word-line and rail load twice (estimate).
     - high
     - Each slice's share of those loads sits in rk_slice's schematic (doc/blocks/rk_slice.md); the
       replica's line load is to be set from the extracted bit line.
     - bl_split and tcq on the extracted slice. **built** (schematic); extraction waits for the layout
       (signoff/pending, layout-column-slice).

   * - R12: the clock-to-Q split below the first cut's figures
     - tcq at ss 0.75 V 0 C: about 5.6 ns from the measured stages against a 4.5 ns target (estimate
       from the first cut's stages).
     - medium
     - Budget re-split (CLK to WL 1.5, WL to SE 1.4, SE to SAE 0.3, resolve 0.7, OLE to Q 0.7); VPP
       lines pulled low by VDD-gated nMOS; ISO off and SAE from SE in parallel.
     - Row tcq and the stage times. **open**: tcq 6.139 ns (0 C) and 5.584 ns (85 C) against 6
       (the CI run of 7ec3523; unmet at 0 C since the write replica and the new input latches, doc/failures.md 96;
       5.83 and 5.25 ns in the CI run of c25a4cf); earlier stage figures: at ss SE to SAE 0.57 ns (0 C) and 0.50 ns (85 C), CLK to
       WL 1.91 and 1.52 ns (ctrl_cycle.sp), OLE to Q rise 0.79-0.80 ns at 0 C (col_sense.sp;
       doc/crossings.md).

   * - R13: the assist does not shrink the write driver
     - Hold at ff 0.85 V 85 C: sixteen drivers leak 110-145 nA against a 30 nA share, the macro
       400-435 nA against 384 (estimate).
     - high
     - Lean rk_wdrv with one shared header rk_wdhdr (on from HE, off in hold), pull-down stacks off in
       idle.
     - ``benches/blocks/col_hold.sp``. **open**: sixteen drivers with the header 74-75 nA at ff 85 C
       (56-59 in the third cut, 155 before) against 30 nA (doc/blocks/column.md).

   * - R14: the replica's detector too slow at ss
     - Column deck at ss 0.75 V 0 C: the detector's first pMOS has 0.55 V of drive; SE came about
       5 ns after the word line against 1.4.
     - high
     - rk_replica's detector on VPP, tripping at mid-swing with full drive at ss 0 C.
     - split prints WL to SE; ``ctrl_cycle.sp``, replica_track.sp. **open at ss 85 C**: 1.07-1.32 ns
       over 40 runs at ss 0 C (CI run of c25a4cf); at ss 0.75 V 85 C 1.39 ns alone (replica_track.sp)
       but 1.53 ns through the controller's gates, against 1.4 (ctrl_cycle.sp, doc/crossings.md).

   * - R15: PRE's fall kicks both bit lines down at ss
     - ss column deck: both lines drop from 0.375 to 0.338 V as PRE falls, leaving a read of 0
       137 mV toward VSL instead of 175 mV.
     - medium
     - None taken yet (smaller precharge devices, a slower PRE edge or a compensating device); the
       split's budget counts the kick (doc/attempts/bl_split.md).
     - split prints both lines before the word line. **open**: 353-359 mV against 375 mV at ss, a
       16-22 mV kick (CI run of 7e52f09); not reduced.

   * - R16: the macro needs more than 0.25 ns of hold on its inputs
     - Every input changing 0.25 ns after CLK's rise: 130 bits wrong at ss 0.75 V 0 C (the address
       latches take the next address) and 117 at ff 0.85 V 85 C (function deck, run for R16).
     - high
     - Built: gated set-reset input latches on one clock line; LCKA = NOR(CLK, ACT), the first stage
       after the CLK pin, closes the controller's latches, ME's closes on CLKB, LCKN two inverters later
       the column latches, each input reaching its gating through matched inverters (doc/pins.md: a
       delay chain alone would have needed about 3 ns on each input, edge-triggered registers 1.3-1.4 ns more on CLK to WL).
       The macro decks now change every input 0.32 ns after the edge (a kit flip-flop's clock-to-Q at
       ff), the read deck 2 ns before it.
     - ``scripts/pins`` (``make pins``), whole macro. **closed**: every trial with the inputs 0.1 ns
       after the edge passed at ss 0 C, ff 85 C and the five crossings, at most 0.017 ns of hold left
       at the pins (ff 0.85 V 85 C); set-up 1.984 ns at the pins at ss 0.75 V 0 C with the controller's
       latches' pMOS at L 0.13 (1.983 ns failed before it; doc/pins.md, doc/attempts/pins.md attempt
       8). function_all, pattern_075 and tcq with the new input timing: README.md, Results.

   * - R17: the column write bench sets the figure it judges
     - Write bench at sf 0 C 0.85 V, 40 runs: flips 0.37-0.69 ns after the word line, yet t90
       2.18 ns in all 40, set by the bench's fixed WA fall (run for R17); at ss the bench's WA
       1.40-1.57 ns after the word line makes the row's 1.859 ns.
     - medium
     - Built: the column decks (split, disturb) run one column under the macro's controller rk_ctrl,
       driven at its pins through kit buffers, the other fifteen columns' devices in place (one copy
       with m = 15 in rk_slice1; lumped loads made AL3 0.12 ns slow, doc/failures.md 89); the write
       bench runs the whole macro.
     - write_t90 at ss 0 C over 40 draws with WA's fall, each cell's flip and the rails' return
       printed: 1.897 ns worst, WA 1.421-1.623 ns after the word line (the CI run of 58187f3,
       doc/attempts/write_t90.md attempt 20); the write and split benches at three crossings, nominal
       (doc/crossings.md). **closed**; mismatch at the crossings under the controller's edges not run.

   * - R18: the read of 0 sets the split, and its time goes to the controller
     - bl_split at ss: read of 0 58.5-130 mV, 5 of 40 runs under 80 mV, read of 1 290-319 mV; WL to
       SE 1.07-1.32 ns; tcq 5.83 ns (CI run of c25a4cf); CLK to WL 0.29-0.41 ns over its 1.5 ns
       budget (ctrl_cycle.sp at ss 0 C, doc/blocks/rk_ctrl.md).
     - high
     - Not built: the time CLK to WL gives back goes to WL to SE (replica tracking the worst read of
       0 at 0.75 and 0.85 V); line capacitance that is not the cells' cut.
     - split printing each line's capacitance, WL to SE and the split over 40 runs; tcq stays met.
       **open, deferred** until the model and the datasheet have landed.

   * - R19: hold leakage cannot close with the periphery powered
     - Hold at ff 0.85 V 85 C: 2.27 nA/bit, periphery 402 nA against the 205 nA left by the cells
       (CI run of c25a4cf); every device left sits on an edge timed at ss (three attempts).
     - high
     - Not built: a hold state that cuts the periphery's VDD and VPP while ME is low, word lines and
       rails held at rest, wake-up inside ME's set-up or behind a retention pin.
     - The hold bench enters the state, holds, wakes and reads every word at every corner; hold_leak
       at ff. **open, deferred** until the model and the datasheet have landed.

   * - R20: CI's cost was counted in wall time under load
     - The README's 330 core-minutes sum each run's wall time while eight runs share eight cores;
       ``time`` on the same ``.ci/run`` gave 182 CPU core-minutes (clean clone, run for R20).
     - low
     - ``.ci/run`` prints the user and system CPU time of ``make ci`` beside its wall time; keep it
       at most 150 CPU core-minutes as the layout, model and flow arrive.
     - README.md's run-time table from that run. **built; budget open**: 368.4 CPU core-minutes in
       the clean-clone CI of 58187f3 against 150 (signoff/pending, sim-cost).

   * - R21: the review table was not where the specification puts it; two rows stale
     - doc/review.md had no severity, and its DR2 and DR5 rows gave the first cut's figures (DR2: "a
       written 1 does not flip" while write_t90 was met at 1.859 ns).
     - low
     - This file, doc/design_review.rst: one table for DR1-DR9 and R1-R28 with failing case,
       severity, fix and test, each row naming its run; doc/review.md removed.
     - ``python3 -m docutils doc/design_review.rst`` parses it without a warning. **closed**; rows
       current to the CI run of 7ec3523, doc/pins.md and doc/crossings.md.

   * - R22: netlists carry their history
     - ``cells/rk_ctrl.spice`` opens with 50 lines of ports, cycle and leakage notes before its first
       subcircuit, rk_wdhdr and rk_wdrv with about 20 each; device comments record sizes tried.
     - low
     - Done (commit 750ed9d): each netlist opens with a title of a few words; one-line reasons stay
       beside each device and groups carry short verb labels; ports, cycles, hold surveys and the sizes
       tried and dropped moved to ``doc/blocks/*.md`` ("Notes moved from the netlist") and doc/cell.md.
     - The netlists were compared device line by device line before and after (the circuit is
       unchanged), and CI's benches ran on them. **closed**; labelled by reading each netlist's
       opening.

   * - R23: with the controller's own WA edge, write_t90 fails at ss
     - ss 0 C: the controller drops WA 1.65-1.69 ns after the word line (ctrl_cycle.sp,
       doc/blocks/rk_ctrl.md); the write bench with WA at 1.55-1.72 ns gave t90 1.90-2.22 ns, 10 of
       40 runs over 2 ns (doc/attempts/write_t90.md).
     - high
     - Built: a write replica per half (rk_wrep: a cell on the half's switched rails on RWL, reset
       while PRE is high, written with a 1 on every write of its half); its flip ends that half's WA in
       one gate and starts the word line's end; the RWL timer removed. Not weakened to the worst run:
       the flip-to-WA path (about 0.7 ns at ss 0 C) is itself the margin (doc/blocks/rk_wrep.md).
     - write_t90 over every flipped cell of the whole macro, every draw printing WA's fall, each
       cell's flip and t90: 1.897 ns worst of 40 draws at ss 0 C (the CI run of 58187f3); every
       write's slowest cell flips at least 0.191 ns before WA's fall (the cell's access 1.2 um);
       wrep_write.sp nominal at five corners, t90 0.75-1.76 ns. **closed at ss 0 C**; the replica's
       margin under mismatch at sf 0 C 0.85 V and ss 85 C is not yet run (signoff/pending, dr-open).

   * - R24: cutting the rail switches' supply in retention shorts VDH to VDD
     - ff 0.85 V 85 C: as a cut VPP sags, GD falls and MPD turns on beside MPH, on the order of 1 mA
       per half, and VSLX floats up (estimate; no retention state is built).
     - high
     - Not built: the rail switches stay on uncut supplies with WA clamped low; their current counts
       in the hold share.
     - The hold bench in retention printing GD, GH, the half rails and every supply's current, then
       waking and reading every word. **open, deferred** until the model and the datasheet have
       landed.

   * - R25: waking while CLK is high starts an access on its own
     - ff 85 C after a long retention: the supply returns with CLK high, ME's latch takes 1, ACT sets
       and an access starts with whatever the latches caught; with WE = 1 a word is overwritten
       (estimate).
     - high
     - Not built: wake in reset (a power-good holds ACT reset and DONE set until CLK is seen low), or
       ME's latch, DONE and ACT on the uncut supply.
     - A wake bench from collapsed rails at ff 85 C and ss 0 C, printing every word line's peak and
       reading all 16 words. **open, deferred** until the model and the datasheet have landed.

   * - R26: wake-up does not fit inside ME's 2 ns set-up at ss
     - ss 0.75 V 0 C: header gate shift, rail, ME's latch and EN make the first access start
       0.9-1.4 ns late, tcq about 6.7-7.2 ns against 6 (estimate from block figures).
     - high
     - Not built: a retention pin with its own wake-up time in the datasheet (about 4 ns at ss); ME's
       set-up measured on an awake macro.
     - The wake bench with RET released the stated time before the edge, then write and reads,
       printing CLK to WL and tcq. **open, deferred** until the model and the datasheet have landed.

   * - R27: what must stay powered nearly fills the hold budget
     - ff 0.85 V 85 C from the block figures: cells 179 nA, rail switches 93 nA, output stages 33 nA,
       PRE's driver and header control about 8 nA: about 313 nA before any header, against 320 nA
       (target) and 384 nA (limit).
     - medium
     - Not built: cut what stays on first (a hold-only foot under each GD pull-down, small keepers on
       Q, stacked or long headers), then size the header; the sum goes in the budget table.
     - The hold bench in retention printing each supply's and header's current at ff 85 C; the read
       bench at ss printing the virtual VPP's low point and tcq. **open, deferred** until the model
       and the datasheet have landed.

   * - R28: the column decks stop in a few mismatch draws
     - split over 40 draws of a second seed: 2 runs stop with "timestep too small" at sf 0 C 0.75 V
       and 1 at ss 85 C under the 100 ps limit; that draw runs whole under 50 ps, 98.1 mV (run for
       R28).
     - medium
     - Taken (commit 0ffadf0): the column decks (split, write, disturb) run under the macro decks'
       50 ps limit (TMAX_COL in ``benches/gen/gen_benches.py``).
     - split, write and disturb over 40 draws of seeds 101-140 at sf 0 C 0.75 V and ss 85 C 0.75 V,
       one thread a run: all 240 runs whole (doc/crossings.md, "Column benches at two crossings").
       **closed**; the figures of those runs that fall short of a row's limit at a corner the row does
       not name are on signoff/pending (crossings-column).

   * - R29: the write bench judged one cell a draw
     - 40 whole-macro draws, ss 0 C: a written 1 reached 90 % at 2.057 ns.
     - high
     - Every flipped cell judged; pull-ups 10 um; cell access 1.2 um.
     - write_t90 1.897 ns, each slowest flip before WA (CI run of 58187f3). **closed**
