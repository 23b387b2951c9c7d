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

RESULTS_TABLE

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

RUNTIMES
