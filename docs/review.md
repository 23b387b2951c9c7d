# Design review findings: where each is closed

The design review of the plan (nine findings, DR1-DR9) named a failing case and a test for each.
This table names the bench, row or run that shows each closed, and its status in this cut. Figures
are from the schematic; each names its run.

| Finding | What shows it | Status |
|---|---|---|
| DR1: replica dummies written to 1, SE never fires | rk_replica's dummy path stores nothing (Ma over an RWL-gated long nMOS to VSL) and its line is precharged to VDD; `benches/function.sp` prints SE's time after CLK for three consecutive reads (`se_access17..19_ns`) | closed: SE fired in all three reads at every corner, 2.08-4.51 ns after CLK (CI run of 7e52f09) |
| DR2: write-1 / read-0 window empty with a low-skewed I2 | `benches/cell/onecell.sp` runs (docs/cell.md), `write.t90_ns` at ss, `disturb.margin_mv` at ff | **open**: without the write assist a written 1 does not flip at ss 0 C in any of 40 runs (bound 17.8-18.0 ns printed, CI run of 7e52f09; docs/attempts/write_t90.md); read disturb met, 144.3 mV worst at ff 85 C |
| DR3: latch on the bit lines cannot regenerate at ss | rk_sa has ISO isolation gates, short latch devices, SPL to VPP then SNL; `benches/read.sp` prints `sa_resolve_*_ns` | closed: SA resolve 0.57-0.59 ns at ss 0.75 V, 0 and 85 C, against the 0.6 ns budget (CI run of 7e52f09) |
| DR4: idle latch fights every write | ISO is low for the whole write (rk_ctrl); `benches/power.sp` prints each supply's power; `write.sp` prints t90 | built; the column share of power is not separated (the columns share the macro's supplies) |
| DR5: split budgeted at nominal, replica tracks neither polarity | `benches/split.sp`, row bl_split (40 runs at ss), both polarities printed | **open**: read of 0 at ss 33.8-136.5 mV (9 of 40 runs under 80 mV); the read of 1 finds no written 1 (-141 to -56 mV); WL to SE 1.09-1.30 ns (CI run of 7e52f09) |
| DR6: periphery leakage over its share | `benches/hold.sp` prints each supply's current and the array/periphery split | **open**: 2.27 nA/bit at ff 0.85 V 85 C, periphery 402 nA against the cells' 179 nA (spsim of a483dca's circuit); three attempts in docs/attempts/hold_leak.md |
| DR7: write pulse shortest where a write is slowest | rk_ctrl times the write's end from RWL (the cell's access device at 1.2 V, not a VDD chain); `ctrl_cycle.sp` and `benches/write.sp` print the word-line pulse and t90 | closed: write word line 2.43-2.46 ns at ss 0 C, 1.43-1.44 at tt, 1.02-1.03 at ff (ctrl_cycle.sp, docs/blocks/rk_ctrl.md); t90 met at ss over 40 runs on the column bench |
| DR8: verification budget over 30 minutes | CI's run time in README.md | **open**: CI 3f9879f took 66 minutes on 8 cores, 351 core-minutes (README, Run times) |
| DR9: no row ran the function at the fast corners' own supply | row function_all (every corner at its own VDD) in signoff/rakel.limits.toml | built; results in README.md |

## Review of the first cut (R1-R15)

The review of the first cut (findings R1-R15) revised the plan. Each row names what shows the finding
closed, or its figure while open. Figures are from the schematic; each names its run.

| Finding | What shows it | Status |
|---|---|---|
| R1: a written 1 does not flip at ss or sf, 0 C | one rk_railsw per half in the macro (WAT/WAB from rk_ctrl), row write_t90 on the column bench with both switches and the other fifteen slices' rail load | write_t90 1.70-1.86 ns (write 1) and 0.65-1.07 ns (write 0) over 40 runs at ss 0 C, `signoff sim ... write --corner ss --samples 40` on commit d678456's write path (WA falls 1.5 ns after the word line); the macro's rows: see README (CI run) |
| R2: the controller's path is about 40 stages | third-cut rk_ctrl (CLK to WLEN in two stages), `benches/blocks/ctrl_cycle.sp`, `ctrl_cycle_se14.sp`, `ctrl_powerup.sp` | **open** at ss 0 C (ctrl_cycle.sp on this commit's controller): read CLK to RWL 1.79 ns (budget 1.5 to the word line), SE to SAE 0.57 ns (0.3), a write's end 7.48-7.53 ns (7); tcq met (5.83 ns); the read after a write and the write's end reworked (docs/failures.md 73, 74, 78, 80) |
| R3: periphery hold leakage over its share; the hold deck never ran | `benches/hold.sp`, row hold_leak | **open**: the hold deck runs whole (1 ns step limit): 2.27 nA/bit, periphery 402 nA (spsim of a483dca's circuit); block hold decks: controller 101 nA VDD and 25 nA VPP settled (ctrl_hold_long.sp), rail switch 46.5 nA VPP each, column latch 0.7-1.5 nA, output stage 2.1 nA; docs/attempts/hold_leak.md |
| R4: simulation costs four times its budget | README, Run times | **open**: 351 core-minutes in CI 3f9879f (66 minutes on 8 cores); the planted fault moved to a short row (about 12 less); docs/attempts/sim-cost.md and docs/sim-cost.md section 4 (the 100 ps stop is a Newton divergence at the sense amplifiers' start; columns are 75% of an iteration) |
| R5: a diagnostic measure voided its row | `may_fail` of the function, speed200, read, split and write benches in signoff/rakel.toml | closed: SE times, Q edges, SA resolve, the word line's fall, the write's 90% point and the split's SE are sentinel-set, printed when found and listed by name; errors and the bounded figures are always printed |
| R6: the SA starts regeneration back-biased | `benches/read.sp` prints `sa_resolve_*_ns` | closed: 0.57-0.59 ns at ss 0.75 V, 0 and 85 C, budget 0.7 ns (CI run of 7e52f09), with the faster replica's timing; the pair's n-well is still on VPP |
| R7: the controller typed by a script as a flat netlist | cells/rk_ctrl.spice, hand-written from named gates | closed: in the macro; the script-typed first cut is retired |
| R8: the tile was not the block to be drawn | rk_slice (cells/rk_slice.spice), the macro built of sixteen; signoff/slice.toml with its bench slicerw | built: slice_rw met on the schematic at every corner (`signoff run signoff/slice.toml`); its extracted row waits for the layout (pending) |
| R9: the write's 90% point waits for the rails' return | rails return 0.30-0.31 ns after WA at ss (write bench); WA falls about 1.5 ns after the word line; `write` prints flip, rails' shift and return, WA edges, the word-line pulse and another row's N1 | closed on the column bench: t90 1.70-1.86 ns over 40 runs at ss 0 C (write path of d678456) |
| R10: input latches reopen during an access | rk_ctrl's latches and the 16 column rk_dlat closed by LCK = CLK or ACT | built and in the macro; the macro benches change every input as CLK falls (5 ns of set-up at 100 MHz); the 200 MHz stretch row still fails (116 bits, CI run of 7e52f09) |
| R11: the drawn slice would not drop in | rk_slice holds its bit-line wires and its share of the word lines and half rails (docs/blocks/rk_slice.md); only wiring outside the slices sits in rk_sram16x16 | built (schematic); extraction waits for the layout |
| R12: the clock-to-Q split below the first cut's figures | rk_ctrl pulls VPP lines low by VDD-gated nMOS; row tcq | tcq met: 5.83 ns at ss 0.75 V 0 C and 5.26 ns at 85 C (`signoff sim signoff/rakel.toml read --corner ss` on commit d678456); the split's budgets (CLK to WL 1.5, SE to SAE 0.3) are still missed (R2) |
| R13: the assist does not shrink the write driver | lean rk_wdrv with one shared header rk_wdhdr (gate at VPP in hold), pull-down stacks off in idle; `benches/blocks/col_hold.sp` | built and in the macro: 16 drivers and the header 56-59 nA at ff 85 C (was 155), against 30 nA: **open** (docs/blocks/column.md); the header is now on from HE (ME latched or an access) and off in hold, so the first write after power-up or a long hold meets VDW at VDD (docs/failures.md 72) |
| R14: the replica's detector too slow at ss | rk_replica's detector on VPP; `split` prints WL to SE | closed: WL to SE 1.09-1.30 ns at ss over 40 runs, budget 1.4 ns (CI run of 7e52f09) |
| R15: PRE's fall kicks both lines down 37 mV at ss | `split` prints both lines just before the word line rises | **open**: 353-359 mV against VDD/2 = 375 mV at ss (a 16-22 mV kick; CI run of 7e52f09); not yet reduced |

