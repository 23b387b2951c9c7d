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
| `cells/rk_rowdec.spice` | decoder, typed by `cells/gen/gen_rowdec.py` |
| `cells/rk_railsw.spice`, `cells/rk_ctrlf.spice`, `cells/rk_dlat.spice` | hand-written, benched alone and **not yet in the macro**: the write-assist rail switch, the second-cut controller with its input latch (docs/blocks/rk_railsw.md, rk_ctrlf.md) |
| `cells/rk_array8x16`, `rk_column`, `rk_sram16x16`, `rk_slice1` | levels above, with wire-load estimates, typed by `cells/gen/gen_levels.py` |
| `benches/*.sp` | the sign-off benches, typed by `benches/gen/gen_benches.py`; `benches/blocks/` block benches (hand-written, or typed by `benches/blocks/gen/`); `benches/devices.sp` device survey; `benches/cell/onecell.sp` one-cell sizing bench |
| `signoff/rakel.toml` | the sign-off configuration; `signoff/rakel.limits.toml` the locked limits; `signoff/pending` what is open |
| `docs/` | device survey, cell design, block notes, review table (DR1-DR9), failures, attempts |

## Results

All figures below are from the **schematic** (no block is drawn or extracted yet), from one run:
`bash .ci/run` in a clean clone of commit 1f0cd4c (`signoff run signoff/rakel.toml`, signoff 1.6c,
ngspice 45, IHP SG13G2 models; corners tt 0.80 V 27 C, ss 0.75 V 0 C, ff 0.85 V 85 C, sf 0.75 V 0 C,
fs 0.85 V 85 C). Its verdict: **SIGNOFF OPEN** (faults passed; 3 of 19 rows met, the rest on
`signoff/pending`). Details of each run: build/signoff/rakel/spec/BENCH/CORNER/run.log after a run.

| Row | Limit | Figure (schematic) | Status |
|---|---|---|---|
| function_tt | 0 bits wrong, 100 MHz, tt | **0 bits**; SE 4.52, 4.52, 4.54 ns after CLK in three consecutive reads | met |
| function_all | 0 bits, every corner at its supply | tt 0, ff 0, fs 0; ss 125, sf 137 (now judged: the SE times are diagnostics; at ss SE fired in one of the three reads, at sf in two, 6.17-6.19 ns) | unmet |
| pattern_075 | 0 bits at 0.75 V, every corner | ff 0; tt 152, fs 152, sf 152, ss 136 | unmet |
| tcq | at most 6 ns, ss 0.75 V, 0 and 85 C | 0 C: no Q edge within the cycle (16 of 16 bits, both edges): bound 9.09 ns printed; 85 C: Q rise 5.79 ns, Q fall not within the cycle (bound 9.25 ns) | unmet |
| bl_split | at least 80 mV, 40 runs, ss | no value: in all 40 runs SE of the read of 1 did not come within its cycle | unmet |
| read_disturb | at least 100 mV, 40 runs, ff 85 C | **145.2 mV** worst (80 values 145-285 mV) | met |
| write_t90 | at most 2 ns, 40 runs, ss 0 C | 35 runs printed; in 32 the written 1 did not pass 90% within two cycles (bound 6.9-14.0 ns printed); 5 runs gave no value (the word line did not rise within its cycle) | unmet |
| hold_leak | at most 1.5 nA/bit, ff 0.85 V 85 C | error in CI: the deck (3.2 us under a 100 ps step limit) ran over signoff's 30-minute limit under full load. The same deck alone (`scripts/spsim benches/hold.sp ff`, 1,781 s): **2.23 nA/bit**; VDD 289 nA, VDH 168 nA (the cells), VPP 77 nA, VHALF 37 nA, VSL absorbs 169 nA; array 168 nA, periphery 403 nA | unmet |
| power | at most 0.25 mW, tt 0.8 V, R/W alternating | **0.148 mW** | met |
| model_access, bist_*, flow_* | see the lock | not built yet | pending |
| speed_200 (stretch) | 0 bits at 200 MHz, tt | 137 bits wrong | stretch, unmet |
| pattern_070 (stretch) | 0 bits at 0.7 V | ff 0; ss 128; tt, fs, sf 152 | stretch, unmet |

Planted fault: `tests/faults/dout_half_select_swapped.patch` (the output stage's half select swapped)
turns function_tt from met to failed: faults check passed.

What holds it back, in order (docs/failures.md, docs/attempts/write_t90.md, docs/blocks/):
1. The controller is slow (about 40 minimum-size stages; CLK to word line 2.0 ns at tt, about 5 ns
   at ss): at 0.75 V a read does not finish inside the 10 ns cycle, which fails every 0.75 V row.
   Its hand-written second cut (cells/rk_ctrlf.spice, CLK to WLEN in three stages) works at tt and ff
   in its block bench, not yet at ss, and is not yet in the macro.
2. The cell's write of 1 at ss 0 C does not complete without help. The write-assist rail switch
   (cells/rk_railsw.spice) brings it to 1.76 ns at ss with no mismatch in its block bench (2 of 4
   mismatch runs still over 2 ns); it is not yet in the macro.
3. The periphery leaks over its share (403 nA against about 180 nA), and the hold deck is too slow for
   signoff's time limit.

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
`.ci/run` took 3,877 s (the spec check 2,961 s, the planted fault 914 s). The runs' own times, from the
sign-off's run folders (from each run's deck being written to its log's last write; all runs sharing
the 8 cores; the hold run is counted at signoff's 30-minute limit):

| Bench | Runs | Each (s) | Core-minutes |
|---|---|---|---|
| function (whole macro, 350 ns) | 5 | 687-956 | 70.7 |
| pattern (whole macro, 350 ns) | 10 | 670-930 | 126.4 |
| speed200 (whole macro, 178 ns) | 1 | 546 | 9.1 |
| power (whole macro, 150 ns) | 1 | 403 | 6.7 |
| read (whole macro, 80 ns) | 2 | 162-187 | 5.8 |
| hold (whole macro, 3.2 us) | 1 | over 1,800 (timed out) | 30 |
| split, disturb, write (one column, 70 ns) | 40 each | 23-38, 47-99, 25-47 | 20.2, 43.7, 24.5 |
| faults (function at tt, patched) | 1 | 914 | 15.2 |

In all, about **352 core-minutes**, against the budget of 150 (down from about 445 in the run before:
a 100 ps step limit in place of 50 ps and only the read nodes saved; docs/failures.md, 15). On a
2-core machine this CI would take about three hours: over its 120-minute limit. One whole-macro deck
(`function`) takes 592 s alone at tt on one thread (`scripts/spsim benches/function.sp tt`) against
the target of 3 minutes; the one-column `split` deck 24 s against 20 s. What is left is the device
count (about 3,900 transistors, 6.5 us each a Newton iteration) and the number of events a cycle: the
lean periphery and the short controller (signoff/pending, sim-cost).
