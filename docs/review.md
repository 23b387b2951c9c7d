# Design review findings: where each is closed

The design review of the plan (nine findings, DR1-DR9) named a failing case and a test for each.
This table names the bench, row or run that shows each closed, and its status in this cut. Figures
are from the schematic; each names its run.

| Finding | What shows it | Status |
|---|---|---|
| DR1: replica dummies written to 1, SE never fires | rk_replica has stateless dummies (Ma + Md, Md's gate on VDH) and a pMOS precharge to VDD; `benches/function.sp` prints SE's time after CLK for three consecutive reads (`se_access17..19_ns`) | closed at tt, ff and fs: SE fired in all three reads (4.52-4.54, 2.43-2.44, 3.62-3.64 ns after CLK; CI run of 1f0cd4c); at ss SE fired in one of the three reads and at sf in two, because the controller overruns its cycle at 0.75 V (open there) |
| DR2: write-1 / read-0 window empty with a low-skewed I2 | `benches/cell/onecell.sp` runs (docs/cell.md), `write.t90_ns` at ss, `disturb.margin_mv` at ff | **open**: a written 1 is too slow at ss 0 C: 2.70-3.97 ns after the word line in 35 of 40 runs, not within the cycle in 5 (limit 2 ns; `write` bench logs, CI run of 2c742f7; docs/attempts/write_t90.md) |
| DR3: latch on the bit lines cannot regenerate at ss | rk_sa has ISO isolation gates, short latch devices, SPL to VPP then SNL; `benches/read.sp` prints `sa_resolve_*_ns` | isolation built; SA resolve at ss 0.75 V: 0.89 ns (0 C) and 0.86 ns (85 C) for the Q-rising read, against the 0.6 ns budget (CI run of 2c742f7); open |
| DR4: idle latch fights every write | ISO is low for the whole write (rk_ctrl); `benches/power.sp` prints each supply's power; `write.sp` prints t90 | built; the column share of power is not separated (the columns share the macro's supplies) |
| DR5: split budgeted at nominal, replica tracks neither polarity | `benches/split.sp`, row bl_split (40 runs at ss), both polarities printed | **open**: no split at ss (SE does not come within the read cycle at 0.75 V); at tt 359 mV (read 1) and 159 mV (read 0) at SE (`scripts/spsim benches/split.sp tt`, run before rk_wdrv and rk_dout got their local A3 buffers) |
| DR6: periphery leakage over its share | `benches/hold.sp` prints each supply's current and the array/periphery split | **open**: the hold deck runs whole (alone, 1,781 s): 2.23 nA/bit at ff 0.85 V 85 C, periphery 403 nA against cells 168 nA (`scripts/spsim benches/hold.sp ff`, commit 1f0cd4c); in CI it ran over signoff's 30-minute limit |
| DR7: write pulse shortest where a write is slowest | rk_ctrl ends the word line at SE plus a VDD chain; `benches/write.sp` prints t90 and the word-line pulse | **open**: at tt the pulse is 3.63 ns for a t90 of 2.57 ns (`scripts/spsim benches/write.sp tt`, before the local A3 buffers; 1.41x, short of 1.5x); at ss the write pulse is 1.43 ns for a t90 of 2.7-4.0 ns (CI run of 2c742f7) |
| DR8: verification budget over 30 minutes | CI's run time in README.md | **open**: CI took 3,877 s, about 352 core-minutes (CI run of 1f0cd4c); a whole-macro deck about 10 min alone on one thread at tt |
| DR9: no row ran the function at the fast corners' own supply | row function_all (every corner at its own VDD) in signoff/rakel.limits.toml | built; results in README.md |

## Review of the first cut (R1-R15)

The review of the first cut (findings R1-R15) revised the plan. Each row names what shows the finding
closed, or its figure while open. Figures are from the schematic; each names its run.

| Finding | What shows it | Status |
|---|---|---|
| R1: a written 1 does not flip at ss or sf, 0 C | rk_railsw (write assist) and its column bench `benches/blocks/wa_write.sp`; row write_t90 | **open**: benched alone, the assisted write of 1 reaches 90% 1.76 ns after the word line at ss 0.75 V 0 C and 1.30 ns at sf (no mismatch), but 2 of 4 mismatch runs at ss exceed 2 ns (2.31, 2.87 ns); not yet in the macro (docs/blocks/rk_railsw.md) |
| R2: the controller's path is about 40 stages | the second cut rk_ctrlf, `benches/blocks/ctrlf_cycle.sp` | **open**: CLK to WLEN 0.63 ns at tt, 0.36 ns at ff, 1.38 ns at ss (budget about 0.6 ns at ss); not yet in the macro (docs/blocks/rk_ctrlf.md) |
| R3: periphery hold leakage over its share; the hold deck never ran | `benches/hold.sp`, row hold_leak | **open**: the hold deck now runs whole at ff 0.85 V 85 C under a 100 ps step limit (alone, 1,781 s; in CI it ran over signoff's 30-minute limit): 2.23 nA/bit, periphery 403 nA |
| R4: simulation costs four times its budget | README, Run times; docs/failures.md, 15 | **open**: a macro deck about 10 minutes alone at tt (was 15-17) under a 100 ps step limit and saved nodes only; CI about 352 core-minutes (was 445; README, Run times) |
| R5: a diagnostic measure voided its row | `may_fail` of the function, speed200, read and write benches in signoff/rakel.toml | closed: SE times, Q edges, SA resolve, the word line's fall and the write's 90% point are sentinel-set, printed when found and listed by name; errors and the bounded figures are always printed |
| R6: the SA starts regeneration back-biased | `benches/read.sp` prints `sa_resolve_*_ns` | **open**: 0.91 ns at ss 0.75 V 0 C for the Q-rising read (`signoff sim ... read --corner ss --at temp=0`, this cut), budget 0.7 ns; the three tries are not made yet |
| R7: the controller typed by a script as a flat netlist | cells/rk_ctrlf.spice, hand-written from named gates | built, not yet in the macro (R2) |
| R8: the tile was not the block to be drawn | rk_slice and signoff/slice.toml | **open**: not built (signoff/pending, slice-config) |
| R9: the write's 90% point waits for the rails' return | `wa_write.sp` prints rails' shift and return and t90 | **open**: rails return 0.78 ns after WA falls at ss (railsw_step.sp), t90 as in R1 |
| R10: input latches reopen during an access | rk_ctrlf's latches closed by LCK = CLK or ACT; rk_dlat | built in the second cut (ME latch closed by CLK alone, docs/failures.md 27); not yet in the macro |
| R11: the drawn slice would not drop in | rk_slice holding its own wire loads | **open**: not built |
| R12: the clock-to-Q split below the first cut's figures | rk_ctrlf pulls VPP lines low by VDD-gated nMOS; row tcq | **open**: tcq at ss 0.75 V: no Q edge within the cycle at 0 C, Q rise 5.79 ns at 85 C (CI run of 1f0cd4c), with the first-cut controller |
| R13: the assist does not shrink the write driver | lean rk_wdrv with a shared header | **open**: not built; the present driver leaks 19 nA from VDD at ff 85 C (railsw_hold.sp) |
| R14: the replica's detector too slow at ss | `split` and `read` print CLK to SE | **open**: SE 4-7 ns after the word line at ss (ctrlf_cycle at ss with the real replica); budget WL to SE 1.4 ns |
| R15: PRE's fall kicks both lines down 37 mV at ss | `split` prints both lines before the word line rises | **open**: not measured in this cut |

