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
| DR6: periphery leakage over its share | `benches/hold.sp` prints each supply's current and the array/periphery split | **open**: 2.34 nA/bit at ff 0.85 V 85 C, periphery 432 nA against cells 168 nA (CI run of 7e52f09); the controller alone 224 nA from VDD (ctrl_hold.sp) |
| DR7: write pulse shortest where a write is slowest | rk_ctrl times the write word line from RWL (the cell's access device, not a VDD chain); `benches/write.sp` prints t90 and the word-line pulse | **open**: the write bench now drives the word line from the bench (1.42-1.72 ns at ss, CI run of 7e52f09); the controller's write word line is 3.1 ns at tt in its block bench, ss not yet rerun |
| DR8: verification budget over 30 minutes | CI's run time in README.md | **open**: CI took 3,252 s, about 315 core-minutes (CI run of 7e52f09); a whole-macro deck 10-16 minutes under load |
| DR9: no row ran the function at the fast corners' own supply | row function_all (every corner at its own VDD) in signoff/rakel.limits.toml | built; results in README.md |

## Review of the first cut (R1-R15)

The review of the first cut (findings R1-R15) revised the plan. Each row names what shows the finding
closed, or its figure while open. Figures are from the schematic; each names its run.

| Finding | What shows it | Status |
|---|---|---|
| R1: a written 1 does not flip at ss or sf, 0 C | rk_railsw (write assist) and its column bench `benches/blocks/wa_write.sp`; row write_t90 | **open**: benched alone, the assisted write of 1 reaches 90% 1.76 ns after the word line at ss 0.75 V 0 C and 1.30 ns at sf (no mismatch), but 2 of 4 mismatch runs at ss exceed 2 ns; not yet in the macro (the controller drives WAT/WAB, unconnected); in the macro every 1 written at ss and sf fails (CI run of 7e52f09) |
| R2: the controller's path is about 40 stages | the second cut rk_ctrl (in the macro), `benches/blocks/ctrl_cycle.sp`, `ctrl_cycle_se14.sp` | **open** at ss: CLK to WLEN 0.69 ns at tt, 0.38 at ff, 1.46-1.60 ns at ss 0 C (budget 0.6); read done 4.27 ns at tt, 7.57 ns at ss (budget 7) (docs/blocks/rk_ctrl.md) |
| R3: periphery hold leakage over its share; the hold deck never ran | `benches/hold.sp`, row hold_leak | **open**: the hold deck runs whole in CI (775 s, 1 ns step limit): 2.34 nA/bit, periphery 432 nA (CI run of 7e52f09) |
| R4: simulation costs four times its budget | README, Run times | **open**: about 315 core-minutes (CI run of 7e52f09; 352 before); column decks 17-52 s, whole-macro decks 10-16 minutes under load |
| R5: a diagnostic measure voided its row | `may_fail` of the function, speed200, read, split and write benches in signoff/rakel.toml | closed: SE times, Q edges, SA resolve, the word line's fall, the write's 90% point and the split's SE are sentinel-set, printed when found and listed by name; errors and the bounded figures are always printed |
| R6: the SA starts regeneration back-biased | `benches/read.sp` prints `sa_resolve_*_ns` | closed: 0.57-0.59 ns at ss 0.75 V, 0 and 85 C, budget 0.7 ns (CI run of 7e52f09), with the faster replica's timing; the pair's n-well is still on VPP |
| R7: the controller typed by a script as a flat netlist | cells/rk_ctrl.spice, hand-written from named gates | closed: in the macro; the script-typed first cut is retired |
| R8: the tile was not the block to be drawn | rk_slice and signoff/slice.toml | **open**: not built (signoff/pending, slice-config) |
| R9: the write's 90% point waits for the rails' return | `wa_write.sp` prints rails' shift and return and t90 | **open**: rails return 0.78 ns after WA falls at ss (railsw_step.sp), t90 as in R1 |
| R10: input latches reopen during an access | rk_ctrl's latches and the 16 column rk_dlat closed by LCK = CLK or ACT | built and in the macro; the macro benches change every input as CLK falls (5 ns of set-up at 100 MHz); the 200 MHz stretch row still fails (116 bits, CI run of 7e52f09) |
| R11: the drawn slice would not drop in | rk_slice holding its own wire loads | **open**: not built |
| R12: the clock-to-Q split below the first cut's figures | rk_ctrl pulls VPP lines low by VDD-gated nMOS; row tcq | **open**: Q fall 7.23 ns (0 C) and 6.19 ns (85 C) at ss 0.75 V; no Q rise (the 1 was never written) (CI run of 7e52f09) |
| R13: the assist does not shrink the write driver | lean rk_wdrv with one shared header rk_wdhdr (gate at VPP in hold), pull-down stacks off in idle; `benches/blocks/col_hold.sp` | built and in the macro: 16 drivers and the header 56-59 nA at ff 85 C (was 155), against 30 nA: **open** (docs/blocks/column.md) |
| R14: the replica's detector too slow at ss | rk_replica's detector on VPP; `split` prints WL to SE | closed: WL to SE 1.09-1.30 ns at ss over 40 runs, budget 1.4 ns (CI run of 7e52f09) |
| R15: PRE's fall kicks both lines down 37 mV at ss | `split` prints both lines just before the word line rises | **open**: 353-359 mV against VDD/2 = 375 mV at ss (a 16-22 mV kick; CI run of 7e52f09); not yet reduced |

