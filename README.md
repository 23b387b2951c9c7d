# Rakel-Halfline

A 256-bit SRAM macro (16 words of 16 bits) on IHP SG13G2 for the register and scratch memory of a
low-voltage processor core. It uses the multi-power-supply 5T cell (inverters between VDH = VDD + 0.2 V
and VSL = 0.2 V, one access nMOS), a 1.2 V word line, and mid-point sensing on open bit lines
precharged to VDD/2 (after Itoh, Shaik, Amara, "0.5-V sub-ns open-BL SRAM array with mid-point-sensing
multi-power 5T cell", ISCAS 2015, sections II-III). Target: correct write and read at 100 MHz down to
VDD 0.75 V at every corner, 0 to 85 C.

This is the first cut: every block is a hand-written or script-typed ngspice netlist on sg13_lv
devices, simulated as a whole macro. **It works at the typical corner; it does not yet meet its
specification at the slow corners** (see Results and `signoff/pending`). Nothing is drawn yet.

## Block diagram

```
        WL0..WL7 --> 8 x rk_cell5t on BLT_j            (top half, 16 columns: rk_array8x16)
                          | BLT_j
   PRE(VPP) --> rk_preq --+--- equalize BLT/BLB, precharge both to VHALF
   ISO(VPP) --> rk_sa ----+    isolation gates, then a latch on SAT_j/SAB_j
   SAE(VPP) --> rk_sad ---+    SPL: VHALF -> VPP, then SNL: VHALF -> VSS
   WEN,D_j,A3 --> rk_wdrv ---> BLT_j = D xor A3, BLB_j = not that (rk_dff registers D_j)
   OLE,A3 --> rk_dout (SAT/SAB) --> Q_j                  (one rk_column per bit)
                          | BLB_j
        WL8..WL15 --> 8 x rk_cell5t on BLB_j           (bottom half)

 CLK ME WE A[3:0] TSE --> rk_ctrl --WLEN--> rk_rowdec (predecode, 8 level shifters, NAND2 + driver at VPP) --> WL0..15, RWL
                          ^   +--PRE, ISO, SAE, WEN, OLE --> columns
                          +-- SE <-- rk_replica (stateless dummy cells on RWL; TSE adds one)
```

Top cell `rk_sram16x16`, ports `CLK ME WE A0..A3 D0..D15 TSE Q0..Q15 VDD VDH VSL VPP VHALF VSS`. On the
rising CLK edge with ME=1, WE=1 writes D to word A and WE=0 reads word A to Q; Q holds the last read.

| File | What |
|---|---|
| `cells/rk_cell5t.spice` | the 5T cell (hand-written; sizes and reasons in docs/cell.md) |
| `cells/rk_replica.spice` | replica timing (hand-written) |
| `cells/rk_preq.spice`, `rk_sa`, `rk_sad`, `rk_wdrv`, `rk_dout`, `rk_dff` | column periphery and flip-flop (hand-written) |
| `cells/rk_rowdec.spice`, `cells/rk_ctrl.spice` | decoder and controller, typed by `cells/gen/gen_rowdec.py`, `gen_ctrl.py` |
| `cells/rk_array8x16`, `rk_column`, `rk_sram16x16`, `rk_slice1` | levels above, with wire-load estimates, typed by `cells/gen/gen_levels.py` |
| `benches/*.sp` | the sign-off benches, typed by `benches/gen/gen_benches.py`; `benches/blocks/` block benches; `benches/devices.sp` device survey; `benches/cell/onecell.sp` one-cell sizing bench |
| `signoff/rakel.toml` | the sign-off configuration; `signoff/rakel.limits.toml` the locked limits; `signoff/pending` what is open |
| `docs/` | device survey, cell design, block notes, review table (DR1-DR9), failures, attempts |

## Results

All figures below are from the **schematic** (no block is drawn or extracted yet), from one run:
`bash .ci/run` in a clean clone of commit 2c742f7 (`signoff run signoff/rakel.toml`, signoff 1.6c,
ngspice 45, IHP SG13G2 models; corners tt 0.80 V 27 C, ss 0.75 V 0 C, ff 0.85 V 85 C, sf 0.75 V 0 C,
fs 0.85 V 85 C). Its verdict: **SIGNOFF OPEN** (lock and faults passed; 3 of 19 rows met, the rest on
`signoff/pending`). Details of each run: build/signoff/rakel/spec/BENCH/CORNER/run.log after a run.

| Row | Limit | Figure (schematic) | Status |
|---|---|---|---|
| function_tt | 0 bits wrong, 100 MHz, tt | **0 bits**; SE 4.46 ns after CLK in three consecutive reads | met |
| function_all | 0 bits, every corner at its supply | tt 0, ff 0, fs 0; ss 125, sf 137 (voided: an SE time not measured) | unmet |
| pattern_075 | 0 bits at 0.75 V, every corner | ff 0; tt 152, fs 152, sf 152, ss 136 | unmet |
| tcq | at most 6 ns, ss 0.75 V, 0 and 85 C | 0 C: no value; 85 C: Q rise 5.79 ns, no Q fall | unmet |
| bl_split | at least 80 mV, 40 runs, ss | no value (SE outside the read's cycle) | unmet |
| read_disturb | at least 100 mV, 40 runs, ff 85 C | **145.2 mV** worst (80 values 145-285 mV) | met |
| write_t90 | at most 2 ns, 40 runs, ss 0 C | no value (write cycle overruns); write of 1 at 2.70-3.97 ns in the logs | unmet |
| hold_leak | at most 1.5 nA/bit, ff 0.85 V 85 C | no value (transient stopped at 0.8 ns) | unmet |
| power | at most 0.25 mW, tt 0.8 V, R/W alternating | **0.148 mW** (VDD 80 uW, VPP 61 uW, VDH 5.6 uW, VSL 1.6 uW) | met |
| model_access, bist_*, flow_* | see the lock | not built yet | pending |
| speed_200 (stretch) | 0 bits at 200 MHz, tt | 137 bits wrong (voided: an SE time not measured) | stretch, unmet |
| pattern_070 (stretch) | 0 bits at 0.7 V | ff 0; ss 128; tt, fs, sf 152 | stretch, unmet |

Planted fault: `tests/faults/dout_half_select_swapped.patch` (the output stage's half select swapped)
turns function_tt from met to failed: faults check passed.

What holds it back, in order (docs/failures.md, docs/attempts/write_t90.md, docs/blocks/):
1. The controller is slow (about 40 minimum-size stages; CLK to word line 2.0 ns at tt, about 5 ns
   at ss): at 0.75 V a read does not finish inside the 10 ns cycle, which fails every 0.75 V row.
2. The cell's write of 1 at ss 0 C takes 2.7-4.0 ns (limit 2 ns): one threshold flavour of thin-oxide
   device leaves I2 in weak inversion there.
3. The column periphery leaks over its share (write driver about 9 nA, output stage about 5 nA a
   column at ff 85 C), and the hold deck does not converge with a 1 ns step limit.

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

Measured in the CI run above on this machine (8 cores, one ngspice thread per run): the whole of
`.ci/run` took 3391 s (the spec check 2652 s, the planted fault 736 s). One whole-macro deck
(`function`, 350 ns, about 3,500 transistors) takes 15-17 minutes on one thread, against the
design-review target of 3 minutes (DR8); a one-column deck (`split`, `write`, `disturb`, 70 ns) takes
about 40-60 s, against 20 s. Convergence needed a 50 ps step limit on the whole-macro decks
(docs/failures.md, 11); a machine with 2 cores would take about four times as long.
