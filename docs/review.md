# Design review findings: where each is closed

The design review of the plan (nine findings, DR1-DR9) named a failing case and a test for each.
This table names the bench, row or run that shows each closed, and its status in this cut. Figures
are from the schematic; each names its run.

| Finding | What shows it | Status |
|---|---|---|
| DR1: replica dummies written to 1, SE never fires | rk_replica has stateless dummies (Ma + Md, Md's gate on VDH) and a pMOS precharge to VDD; `benches/function.sp` prints SE's time after CLK for three consecutive reads (`se_access17..19_ns`) | closed at tt, ff and fs: SE fired in all three reads (4.46, 2.49-2.50, 3.58-3.61 ns after CLK; CI run of 2c742f7); at ss and sf an SE time is missing because the controller overruns its cycle at 0.75 V (open there) |
| DR2: write-1 / read-0 window empty with a low-skewed I2 | `benches/cell/onecell.sp` runs (docs/cell.md), `write.t90_ns` at ss, `disturb.margin_mv` at ff | **open**: a written 1 is too slow at ss 0 C: 2.70-3.97 ns after the word line in 35 of 40 runs, not within the cycle in 5 (limit 2 ns; `write` bench logs, CI run of 2c742f7; docs/attempts/write_t90.md) |
| DR3: latch on the bit lines cannot regenerate at ss | rk_sa has ISO isolation gates, short latch devices, SPL to VPP then SNL; `benches/read.sp` prints `sa_resolve_*_ns` | isolation built; SA resolve at ss 0.75 V: 0.89 ns (0 C) and 0.86 ns (85 C) for the Q-rising read, against the 0.6 ns budget (CI run of 2c742f7); open |
| DR4: idle latch fights every write | ISO is low for the whole write (rk_ctrl); `benches/power.sp` prints each supply's power; `write.sp` prints t90 | built; the column share of power is not separated (the columns share the macro's supplies) |
| DR5: split budgeted at nominal, replica tracks neither polarity | `benches/split.sp`, row bl_split (40 runs at ss), both polarities printed | **open**: no split at ss (SE does not come within the read cycle at 0.75 V); at tt 359 mV (read 1) and 159 mV (read 0) at SE (`scripts/spsim benches/split.sp tt`, run before rk_wdrv and rk_dout got their local A3 buffers) |
| DR6: periphery leakage over its share | `benches/hold.sp` prints each supply's current and the array/periphery split | **open**: the hold deck did not converge (stopped at 0.8 ns); block figures over their shares (docs/blocks/column.md) |
| DR7: write pulse shortest where a write is slowest | rk_ctrl ends the word line at SE plus a VDD chain; `benches/write.sp` prints t90 and the word-line pulse | **open**: at tt the pulse is 3.63 ns for a t90 of 2.57 ns (`scripts/spsim benches/write.sp tt`, before the local A3 buffers; 1.41x, short of 1.5x); at ss the write pulse is 1.43 ns for a t90 of 2.7-4.0 ns (CI run of 2c742f7) |
| DR8: verification budget over 30 minutes | CI's run time in README.md | **open**: CI took 3391 s; a whole-macro deck 15-17 min on one thread |
| DR9: no row ran the function at the fast corners' own supply | row function_all (every corner at its own VDD) in signoff/rakel.limits.toml | built; results in README.md |
