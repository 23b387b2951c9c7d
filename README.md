# Rakel-Halfline

A 256-bit SRAM macro (16 words of 16 bits) on IHP SG13G2 for the register and scratch memory of a
low-voltage processor core. It uses the multi-power-supply 5T cell (inverters between VDH = VDD + 0.2 V
and VSL = 0.2 V, one access nMOS), a 1.2 V word line, and mid-point sensing on open bit lines
precharged to VDD/2 (after Itoh, Shaik, Amara, "0.5-V sub-ns open-BL SRAM array with mid-point-sensing
multi-power 5T cell", ISCAS 2015, sections II-III). Target: correct write and read at 100 MHz down to
VDD 0.75 V at every corner, 0 to 85 C.

Every block is a hand-written or script-typed ngspice netlist on sg13_lv devices, simulated as a whole
macro. This cut is sixteen column slices (`rk_slice`, the tile to be drawn) with the write assist in
the macro (one rail switch and one write replica per half: the write's assist ends when a cell on the
switched rails has flipped), the third-cut controller (input latches closed from the first stage
after the CLK pin, so the pins need no hold; CLK to WLEN in two stages; the write's word line after
WEN and the rails), the replica that fires at mid-swing from VPP, and the lean column periphery (a
shared write header). See Results and
`signoff/pending` for what it meets and what not yet. Nothing is drawn yet.

## Block diagram

```
   one rk_slice per bit (16): 8 x rk_cell5t on BLT_j (WL0..7, rails VDHT/VSLT), 8 on BLB_j (WL8..15,
   rails VDHB/VSLB), and between them:
   PRE(VPP) --> rk_preq ----- equalize BLT/BLB, precharge both to VHALF
   ISO(VPP) --> rk_sa ------- isolation gates, then a latch on SAT_j/SAB_j
   SAE(VPP) --> rk_sad ------ SPL: VHALF -> VPP, then SNL: VHALF -> VSS
   WEN,DL_j,A3 --> rk_wdrv -- BLT_j = D xor A3, BLB_j = not that; pull-ups on VDW (rk_wdhdr, one header, on from HE)
   outside the slices: rk_dlat (D_j -> DL_j, closed by LCKN), rk_dout (SAT/SAB, OLE, A3 -> Q_j)

 CLK ME WE A[3:0] TSE --> rk_ctrl (latches closed by NOR(CLK, ACT)) --WLEN--> rk_rowdec (predecode,
                          |      8 level shifters, NAND2 + driver at VPP) --> WL0..15, RWL
                          |   +--PRE, ISO, SAE, WEN, OLE --> slices; LCKN --> rk_dlat; HE --> rk_wdhdr
                          |   +--WAT --> rk_railsw (top half: VDHT/VSLT to VDD/VSS while writing)
                          |   +--WAB --> rk_railsw (bottom half: VDHB/VSLB)
                          |   +-- WDT, WDB <-- rk_wrep x2 (a cell on each half's switched rails, written on RWL: its flip ends WA)
                          +-- SE <-- rk_replica (dummy line on VDH/VSL, detector on VPP; TSE adds a weaker path)
```

Top cell `rk_sram16x16`, ports `CLK ME WE A0..A3 D0..D15 TSE Q0..Q15 VDD VDH VSL VPP VHALF VSS`. On the
rising CLK edge with ME=1, WE=1 writes D to word A and WE=0 reads word A to Q; Q holds the last read.
Each Q drives at most one sg13g2_buf_1 input and 10 fF of wire. A heavier load, such as a sg13g2_buf_4
input and 15 fF, fails reads at ss 0.75 V 0 C under mismatch.

| File | What |
|---|---|
| `cells/rk_cell5t.spice` | the 5T cell (hand-written; sizes and reasons in doc/cell.md) |
| `cells/rk_replica.spice` | replica timing (hand-written) |
| `cells/rk_preq.spice`, `rk_sa`, `rk_sad`, `rk_wdrv`, `rk_wdhdr`, `rk_dout`, `rk_dlat` | column periphery, write header and D latch (hand-written; doc/blocks/column.md) |
| `cells/rk_ctrl.spice` | the controller, hand-written from named gates (doc/blocks/rk_ctrl.md) |
| `cells/rk_rowdec.spice` | decoder, typed by `cells/gen/gen_rowdec.py` |
| `cells/rk_railsw.spice` | the write-assist rail switch, one per half (hand-written; doc/blocks/rk_railsw.md) |
| `cells/rk_wrep.spice` | the write replica, one per half on its switched rails: its flip ends the write assist (hand-written; doc/blocks/rk_wrep.md) |
| `cells/rk_slice.spice` | the column tile: 16 cells, precharge, sense amplifier and drivers, write driver, with its bit-line wires and its share of the word lines and half rails (typed by `cells/gen/gen_levels.py`; doc/blocks/rk_slice.md) |
| `cells/rk_sram16x16`, `rk_slice1` | levels above, with the wiring outside the slices, typed by `cells/gen/gen_levels.py` (`rk_slice1`: one column with the decoder, replica, rail switches and write replicas, no controller, the other fifteen columns as one copy of their devices with m = 15, for the column benches) |
| `benches/*.sp` | the sign-off benches, typed by `benches/gen/gen_benches.py` from the cycle lists in `tests/cases/cycles/`; `benches/blocks/` block benches (hand-written, or typed by `benches/blocks/gen/`); `benches/devices.sp` device survey; `benches/cell/onecell.sp` one-cell sizing bench |
| `signoff/rakel.toml` | the macro's sign-off configuration; `signoff/slice.toml` the column slice alone (bench `slicerw`); `signoff/*.limits.toml` the locked limits; `signoff/pending` what is open |
| `doc/` | device survey, cell design, block notes (`doc/blocks/`), the design-review table (`doc/design_review.rst`, DR1-DR9 and R1-R29), the crossings (`doc/crossings.md`), the simulation cost (`doc/sim-cost.md`), failures, attempts |
| `scripts/spsim`, `scripts/crossings` | one deck at one corner outside signoff; each block's bench at the five crossings of the ranges (`make crossings`) |
| `scripts/pins`, `scripts/pins_block` | hold and set-up at the input pins on the whole macro (`make pins`, record in doc/pins.md) and its block-level stand-in |

## Results

All figures below are from the **schematic** (no block is drawn or extracted yet), ngspice 45 with the
IHP SG13G2 models; corners tt 0.80 V 27 C, ss 0.75 V 0 C, ff 0.85 V 85 C, sf 0.75 V 0 C, fs 0.85 V 85 C.
They come from **the CI run of 58187f3**: `bash .ci/run` of commit 58187f3 (this commit's circuit and
benches; the commits after it wrote only these figures and records) on a clean clone with an empty
HOME; its last line for the macro is given below under "CI". Details of each run:
build/signoff/rakel/spec/BENCH/CORNER/run.log after a run.

How the benches drive the macro: the whole-macro decks change every input (ME, WE, A, D, TSE) 0.32 ns
after the CLK edge, as a processor's flip-flops would (a kit flip-flop's clock-to-Q at ff 0.85 V
85 C), so each access's inputs arrive 9.68 ns before its edge; the read deck changes them 2 ns before
the edge, the stated set-up, so tcq is measured with the inputs arriving at the set-up time. The
write bench runs the whole macro and judges every cell that a timed write flips (sixteen written 1s
and sixteen written 0s a draw, all sixteen columns in both halves, each with its own devices and
mismatch): t90 (write_t90) and whether each holds its value at the end of its cycle (write_lands, a
row of the project's own in `signoff/rakel.toml`). The column benches (split, disturb) run one column
under the macro's controller rk_ctrl, driven at its pins through kit buffers, with the decoder,
replica, rail switches, write replicas and the other fifteen columns' devices in place: every edge
that sets a figure is the controller's, in each mismatch draw.

| Row | Limit | Figure (schematic, the CI run of 58187f3) | Status |
|---|---|---|---|
| function_tt | 0 bits wrong, 100 MHz, tt | **0 bits** | met |
| function_all | 0 bits, every corner at its supply | **0 bits at tt, ss, ff, sf, fs** | met |
| pattern_075 | 0 bits at 0.75 V, every corner | **0 bits at tt, ss, ff, sf, fs** | met |
| tcq | at most 6 ns, ss 0.75 V, 0 and 85 C | 6.216 ns (0 C), 5.681 ns (85 C) (doc/failures.md 96) | unmet (0 C) |
| bl_split | at least 80 mV, 40 runs, ss | read of 0: 19.1-133.6 mV (7 of 40 runs under 80 mV); read of 1: 316.3-343.8 mV | unmet |
| read_disturb | at least 100 mV, 40 runs, ff 85 C | **132.4 mV** worst | met |
| write_t90 | at most 2 ns, 40 runs, ss 0 C | **1.897 ns** worst over every written cell (640 written 1s, 640 written 0s); each write's slowest written 1 flips at least 0.191 ns before its half's assist ends | met |
| write_lands (the project's own row) | 0 written cells not holding their value, 40 runs, ss 0 C | **0** | met |
| hold_leak | at most 1.5 nA/bit, ff 0.85 V 85 C | 2.62 nA/bit | unmet |
| power | at most 0.25 mW, tt 0.8 V, alternating writes and reads of random data | **0.249 mW** | met; fails when every bit toggles on each access |
| model_access, bist_*, flow_* | see the lock | not built yet | pending |
| speed_200 (stretch) | 0 bits at 200 MHz, tt | 66 bits wrong | stretch, unmet |
| pattern_070 (stretch) | 0 bits at 0.7 V | 128 bits at ss; 0 at tt, ff, sf, fs | stretch, unmet |

Timing at the pins (`make pins`, whole macro, outside CI; doc/pins.md): hold at most 0.02 ns at the
pins at ss 0.75 V 0 C, ff 0.85 V 85 C and the five crossings (every trial with the inputs 0.1 ns
after the edge passed), set-up 1.984 ns at ss 0.75 V 0 C (1.835 ns passed at ff 0.85 V 85 C);
commit b16b56d's circuit (the write driver's pull-ups were 5 um then; not run since), schematic.

The column slice alone (`signoff run signoff/slice.toml`, bench `slicerw`): met at every corner on the
schematic in the same run; its row on the extracted netlist waits for the layout.

Planted fault: `tests/faults/dout_half_select_swapped.patch` (the output stage's two select devices
take each other's gate) aims at tcq: in the same run the patched read bench found none of the timed
Q edges in their cycles (16 bits missing each way, tcq printed as its bound, 9.43 ns); since tcq
misses without it too, the check that the fault turns a passing row to failing cannot pass
(signoff/pending, rakel:faults).

CI: the run's last lines are `SIGNOFF OPEN rakel` and `SIGNOFF OPEN slice` (every failing item is on
`signoff/pending`), and `.ci/run` exited 0.

What holds it back, in order (doc/failures.md, doc/attempts/, doc/blocks/):
1. tcq at ss 0 C, 0.22 ns over its limit since the write replica, the new input latches and the
   cell's wider access (the replica word line's load and a slow resolve-to-Q, doc/failures.md 96;
   the 1.2 um access added 0.08 ns, not traced).
2. The read of 0 at ss in the worst runs: the cell's pull-down Md (minimum) limits the read-0
   current; a wider Md fails the assisted write of 1 at ss 0 C (four attempts); one draw now splits
   only 19.1 mV with a 1.61 ns word line to SE, not traced.
3. Hold leakage: the periphery is twice what the cells leave it; the rest needs a hold mode that
   cuts the periphery's supplies (three attempts, doc/attempts/hold_leak.md).
4. The controller's slow-corner budgets (CLK to WL, SE to SAE), the read after a write of the other
   half (a second word line in 12 of 40 mismatch draws at ss in the split bench, doc/failures.md 91)
   and, from these, 200 MHz and 0.7 V (stretch).
5. The simulation cost (below).

## Run times

From the run folders of the CI run of 58187f3 (from each run's deck being written to its log's last
write; 8 cores, one ngspice thread per run, all runs sharing the cores) and the `time` of the whole
`.ci/run` that it prints at its end:

| Bench | Runs | Each (s) | Summed (min) |
|---|---|---|---|
| function (whole macro, 345 ns) | 5 | 779-830 | 66.7 |
| pattern_075 and pattern_070 (whole macro) | 10 | 686-810 | 123.2 |
| speed200 (whole macro) | 1 | 501 | 8.4 |
| power (whole macro) | 1 | 356 | 5.9 |
| read (whole macro, 80 ns) | 2 | 121-122 | 4.0 |
| hold (whole macro, 3.2 us) | 1 | 556 | 9.3 |
| write (whole macro, 65 ns) | 40 | 137-156 | 95.5 |
| split, disturb (one column under the controller, 58 ns) | 40 each | 28-41, 39-69 | 21.8, 29.8 |
| the planted fault (the read bench at ss, 0 and 85 C) | 2 | 137 s for both | - |

**CPU time of the whole CI: 368.4 CPU core-minutes** (user 22,105 s, system 43 s) in 3,317 s of wall
time on 8 cores, against the budget of 150 CPU core-minutes: open (signoff/pending, sim-cost; four
attempts in doc/attempts/sim-cost.md, the costs in doc/sim-cost.md). The write bench on the whole
macro, which judges every written cell, is about 100 CPU-minutes of it (doc/sim-cost.md, section 10);
the column benches under the controller (with the other fifteen columns' devices) cost about 80 %
more than with fixed edges (section 9).

## Use

The project needs the `signoff` command (installed on this machine under /usr/local/bin), ngspice 45
and the IHP SG13G2 kit under `$PDK_ROOT`. **Only a run whose last line is `SIGNOFF PASS` is signed
off**; this cut ends `SIGNOFF OPEN` (every failing item is listed in `signoff/pending`).

On a fresh machine of this kind, two commands do all the set-up and the work:

- `make main` — the main job: the whole macro writes and reads every word with its own data at
  100 MHz at the typical corner, and prints `errors` and the SE times of three consecutive reads
  (`make main CORNER=ff` for another corner).
- `bash .ci/run` — installs what the checks use (pytest, in a virtual environment under build/),
  then runs the test command `make ci`: the generated netlists and benches must equal their
  generators' output, the project's pytest cases, `signoff run signoff/rakel.toml` and `signoff run
  signoff/slice.toml` whole, and the pending list; it ends by printing the wall and CPU time of
  `make ci`.

While designing: `make bench BENCH=write CORNER=ss` runs one sign-off bench at one corner through
`signoff sim`; `scripts/spsim DECK CORNER [VDD] [TEMP]` runs any deck (block benches) with the
corner's models; `make crossings` runs each block's bench at the five crossings of the
specification's ranges (outside CI, about 5 minutes on 3 cores; record in doc/crossings.md).
`make pins` moves every input's change toward the CLK edge from each side on the whole macro at ss
0.75 V 0 C and ff 0.85 V 85 C and prints the smallest hold and set-up that write and read every word
(outside CI, about 7 minutes of one core a trial; record in doc/pins.md).
