# Rakel-Halfline

A 256-bit SRAM macro (16 words of 16 bits) on IHP SG13G2 for the register and scratch memory of a
low-voltage processor core. It uses the multi-power-supply 5T cell (inverters between VDH = VDD + 0.2 V
and VSL = 0.2 V, one access nMOS), a 1.2 V word line, and mid-point sensing on open bit lines
precharged to VDD/2 (after Itoh, Shaik, Amara, "0.5-V sub-ns open-BL SRAM array with mid-point-sensing
multi-power 5T cell", ISCAS 2015, sections II-III). Target: correct write and read at 100 MHz down to
VDD 0.75 V at every corner, 0 to 85 C.

Every block is a hand-written or script-typed ngspice netlist on sg13_lv devices, simulated as a whole
macro. This cut is sixteen column slices (`rk_slice`, the tile to be drawn) with the write assist in
the macro (one rail switch per half), the third-cut controller (input latches closed by LCK, CLK to
WLEN in two stages, the write's word line after WEN and the rails), the replica that fires at
mid-swing from VPP, and the lean column periphery (a shared write header). See Results and
`signoff/pending` for what it meets and what not yet. Nothing is drawn yet.

## Block diagram

```
   one rk_slice per bit (16): 8 x rk_cell5t on BLT_j (WL0..7, rails VDHT/VSLT), 8 on BLB_j (WL8..15,
   rails VDHB/VSLB), and between them:
   PRE(VPP) --> rk_preq ----- equalize BLT/BLB, precharge both to VHALF
   ISO(VPP) --> rk_sa ------- isolation gates, then a latch on SAT_j/SAB_j
   SAE(VPP) --> rk_sad ------ SPL: VHALF -> VPP, then SNL: VHALF -> VSS
   WEN,DL_j,A3 --> rk_wdrv -- BLT_j = D xor A3, BLB_j = not that; pull-ups on VDW (rk_wdhdr, one header)
   outside the slices: rk_dlat (D_j -> DL_j, closed by LCK), rk_dout (SAT/SAB, OLE, A3 -> Q_j)

 CLK ME WE A[3:0] TSE --> rk_ctrl (latches on LCK = CLK or an access) --WLEN--> rk_rowdec (predecode,
                          |      8 level shifters, NAND2 + driver at VPP) --> WL0..15, RWL
                          |   +--PRE, ISO, SAE, WEN, OLE, LCK --> slices; RWL --> rk_ctrl (write timer)
                          |   +--WAT --> rk_railsw (top half: VDHT/VSLT to VDD/VSS while writing)
                          |   +--WAB --> rk_railsw (bottom half: VDHB/VSLB)
                          +-- SE <-- rk_replica (dummy line on VDH/VSL, detector on VPP; TSE adds a weaker path)
```

Top cell `rk_sram16x16`, ports `CLK ME WE A0..A3 D0..D15 TSE Q0..Q15 VDD VDH VSL VPP VHALF VSS`. On the
rising CLK edge with ME=1, WE=1 writes D to word A and WE=0 reads word A to Q; Q holds the last read.

| File | What |
|---|---|
| `cells/rk_cell5t.spice` | the 5T cell (hand-written; sizes and reasons in docs/cell.md) |
| `cells/rk_replica.spice` | replica timing (hand-written) |
| `cells/rk_preq.spice`, `rk_sa`, `rk_sad`, `rk_wdrv`, `rk_wdhdr`, `rk_dout`, `rk_dlat` | column periphery, write header and D latch (hand-written; docs/blocks/column.md) |
| `cells/rk_ctrl.spice` | the controller, hand-written from named gates (docs/blocks/rk_ctrl.md) |
| `cells/rk_rowdec.spice` | decoder, typed by `cells/gen/gen_rowdec.py` |
| `cells/rk_railsw.spice` | the write-assist rail switch, one per half (hand-written; docs/blocks/rk_railsw.md) |
| `cells/rk_slice.spice` | the column tile: 16 cells, precharge, sense amplifier and drivers, write driver, with its bit-line wires and its share of the word lines and half rails (typed by `cells/gen/gen_levels.py`; docs/blocks/rk_slice.md) |
| `cells/rk_sram16x16`, `rk_slice1` | levels above, with the wiring outside the slices, typed by `cells/gen/gen_levels.py` (`rk_slice1`: one slice with the decoder, replica and rail switches, no controller, the other fifteen slices as loads, for the column benches) |
| `benches/*.sp` | the sign-off benches, typed by `benches/gen/gen_benches.py` from the cycle lists in `tests/cases/cycles/`; `benches/blocks/` block benches (hand-written, or typed by `benches/blocks/gen/`); `benches/devices.sp` device survey; `benches/cell/onecell.sp` one-cell sizing bench |
| `signoff/rakel.toml` | the macro's sign-off configuration; `signoff/slice.toml` the column slice alone (bench `slicerw`); `signoff/*.limits.toml` the locked limits; `signoff/pending` what is open |
| `docs/` | device survey, cell design, block notes, review table (DR1-DR9), failures, attempts |

## Results

All figures below are from the **schematic** (no block is drawn or extracted yet), from one run:
`bash .ci/run` in a clean clone of commit 7e52f09 (`signoff run signoff/rakel.toml`, ngspice 45, IHP
SG13G2 models; corners tt 0.80 V 27 C, ss 0.75 V 0 C, ff 0.85 V 85 C, sf 0.75 V 0 C, fs 0.85 V 85 C).
Its verdict: **SIGNOFF OPEN** (faults passed; 3 of 19 rows met, the rest on `signoff/pending`).
Details of each run: build/signoff/rakel/spec/BENCH/CORNER/run.log after a run. The column benches
(split, disturb, write) drive one column with the macro's decoder and replica from the bench, with
fixed times in each cycle (no controller; `benches/split.sp` opens with them).

| Row | Limit | Figure (schematic) | Status |
|---|---|---|---|
| function_tt | 0 bits wrong, 100 MHz, tt | **0 bits**; SE 2.69, 2.71, 2.71 ns after CLK in three consecutive reads | met |
| function_all | 0 bits, every corner at its supply | tt 0, ff 0, fs 0; ss 123, sf 125 (a written 1 does not flip at 0.75 V, 0 C without the write assist); SE fired in every timed read at every corner (2.08-4.51 ns after CLK) | unmet |
| pattern_075 | 0 bits at 0.75 V, every corner | **tt 0, ff 0, fs 0**; ss 128, sf 128 (same cause) | unmet |
| tcq | at most 6 ns, ss 0.75 V, 0 and 85 C | Q fall 7.23 ns (0 C) and 6.19 ns (85 C); Q rise: none, the 1 to be read was never written (bound 9.40 and 9.51 ns printed); SA resolve 0.57-0.59 ns | unmet |
| bl_split | at least 80 mV, 40 runs, ss | read of 0: 33.8-136.5 mV (9 of 40 runs under 80 mV); read of 1: -141 to -56 mV (the written 1 did not flip); WL to SE 1.09-1.30 ns; both lines 353-359 mV just before the word line (VDD/2 = 375 mV) | unmet |
| read_disturb | at least 100 mV, 40 runs, ff 85 C | **144.3 mV** worst (80 values 144-282 mV) | met |
| write_t90 | at most 2 ns, 40 runs, ss 0 C | the written 1 never passes 90% in any run (bound 17.8-18.0 ns printed); the write of 0 finds its cell already at 0 (bound 10.8-11.0 ns); word line 1.42-1.72 ns | unmet |
| hold_leak | at most 1.5 nA/bit, ff 0.85 V 85 C | **2.34 nA/bit**: VDD 345 nA, VDH 168 nA (the cells), VPP 87 nA, VSL absorbs 169 nA, VHALF absorbs 1.2 nA; array 168 nA, periphery 432 nA | unmet |
| power | at most 0.25 mW, tt 0.8 V, R/W alternating | **0.220 mW** (VDD 126 uW, VPP 89 uW, VDH 5 uW) | met |
| model_access, bist_*, flow_* | see the lock | not built yet | pending |
| speed_200 (stretch) | 0 bits at 200 MHz, tt | 116 bits wrong | stretch, unmet |
| pattern_070 (stretch) | 0 bits at 0.7 V | tt 0, ff 0, fs 0; ss 128, sf 128 | stretch, unmet |

Planted fault: `tests/faults/dout_half_select_swapped.patch` (the output stage's two select devices
take each other's gate) turns function_tt from met to failed: faults check passed.

What holds it back, in order (docs/failures.md, docs/attempts/write_t90.md, docs/blocks/):
1. The cell's write of 1 at ss and sf, 0 C does not complete without help; every failing row at
   0.75 V traces back to it. The write-assist rail switch (cells/rk_railsw.spice) brings it to 1.76 ns
   at ss with no mismatch in its block bench (2 of 4 mismatch runs still over 2 ns); it is not yet in
   the macro (the controller already drives its enables WAT/WAB).
2. The controller misses its slow-corner budgets in its block bench (CLK to WLEN 1.46-1.60 ns against
   0.6, SE to SAE 0.75 ns against 0.3): tcq's Q fall is 7.23 ns at ss 0 C against 6.
3. The read of 0 at ss gives about 100 mV at SE nominal, 34 mV in the worst of 40 runs: the cell's
   read-0 current, the PRE kick and the WL to SE budget are to be traded (docs/blocks/rk_replica.md).
4. The periphery leaks over its share (432 nA against about 180 nA), the controller most (224 nA).

## Use

The project needs the `signoff` command (installed on this machine under /usr/local/bin), ngspice 45
and the IHP SG13G2 kit under `$PDK_ROOT`. **Only a run whose last line is `SIGNOFF PASS` is signed
off**; this cut ends `SIGNOFF OPEN` (every failing item is listed in `signoff/pending`).

On a fresh machine of this kind, two commands do all the set-up and the work:

- `make main` — the main job: the whole macro writes and reads every word with its own data at
  100 MHz at the typical corner, and prints `errors` and the SE times of three consecutive reads
  (`make main CORNER=ff` for another corner).
- `bash .ci/run` — installs what the checks use (pytest), then runs the test command `make ci`:
  the generated netlists and benches must equal their generators' output, the project's pytest
  cases, `signoff run signoff/rakel.toml` whole, and the pending list.

While designing: `make bench BENCH=write CORNER=ss` runs one sign-off bench at one corner through
`signoff sim`; `scripts/spsim DECK CORNER` runs any deck (block benches) with the corner's models.

## Run times

Measured in the CI run above on this machine (8 cores, one ngspice thread per run, all runs sharing
the cores): the whole of `.ci/run` took 3,252 s (the spec check 2,586 s, the planted fault 662 s).
The runs' own times, from the sign-off's run folders (from each run's deck being written to its
log's last write):

| Bench | Runs | Each (s) | Core-minutes |
|---|---|---|---|
| function (whole macro, 350 ns) | 5 | 794-973 | 73.2 |
| pattern (whole macro, 350 ns) | 10 | 636-967 | 133.2 |
| speed200 (whole macro, 178 ns) | 1 | 585 | 9.7 |
| power (whole macro, 150 ns) | 1 | 397 | 6.6 |
| read (whole macro, 80 ns) | 2 | 169-176 | 5.7 |
| hold (whole macro, 3.2 us, 1 ns step limit) | 1 | 775 | 12.9 |
| split, disturb, write (one column, 43 ns) | 40 each | 17-28, 38-52, 20-27 | 14.8, 31.2, 16.0 |
| faults (function at tt, patched) | 1 | 660 | 11.0 |

In all, about **315 core-minutes**, against the budget of 150 (352 in the run before: the column
decks lost the controller and 27 ns of transient, the hold deck runs under a 1 ns step limit in
13 minutes instead of over 30). On a 2-core machine this CI would take about two and a half hours:
over its 120-minute limit. A whole-macro deck takes 10-16 minutes under full load (`function` alone
at tt about 12 minutes on this machine, `scripts/spsim benches/function.sp tt`) against the target
of 3 minutes: about 3,100 transistors in the macro and 160 in the bench buffers (3,700 in the first cut), at about 10 us each a Newton iteration and 5 iterations a time
point (a plain inverter chain needs 2.4), under a 100 ps step limit (signoff/pending, sim-cost).
