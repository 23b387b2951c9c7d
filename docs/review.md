# Design review findings: where each is closed

The design review of the plan (nine findings, DR1-DR9) named a failing case and a test for each.
This table names the bench, row or run that shows each closed, and its status in this cut. Figures
are from the schematic; each names its run.

| Finding | What shows it | Status |
|---|---|---|
| DR1: replica dummies written to 1, SE never fires | rk_replica has stateless dummies (Ma + Md, Md's gate on VDH) and a pMOS precharge to VDD; `benches/function.sp` prints SE's time after CLK for three consecutive reads (`se_access17..19_ns`) | closed at tt (FIGURE_DR1); other corners print it in `signoff run` |
| DR2: write-1 / read-0 window empty with a low-skewed I2 | `benches/cell/onecell.sp` runs (docs/cell.md), `write.t90_ns` at ss, `disturb.margin_mv` at ff | **open**: a written 1 does not complete at ss and sf 0.75 V 0 C (docs/attempts/write_t90.md) |
| DR3: latch on the bit lines cannot regenerate at ss | rk_sa has ISO isolation gates, short latch devices, SPL to VPP then SNL; `benches/read.sp` prints `sa_resolve_*_ns` | isolation built; the resolve time at ss is printed by `read` (FIGURE_DR3) |
| DR4: idle latch fights every write | ISO is low for the whole write (rk_ctrl); `benches/power.sp` prints each supply's power; `write.sp` prints t90 | built; the column share of power is not separated (the columns share the macro's supplies) |
| DR5: split budgeted at nominal, replica tracks neither polarity | `benches/split.sp`, row bl_split (40 runs at ss), both polarities printed | open while ss cannot write a 1 (FIGURE_DR5) |
| DR6: periphery leakage over its share | `benches/hold.sp` prints each supply's current and the array/periphery split | FIGURE_DR6 |
| DR7: write pulse shortest where a write is slowest | rk_ctrl ends the word line at SE plus a VDD chain; `benches/write.sp` prints t90 and the word-line pulse | FIGURE_DR7 |
| DR8: verification budget over 30 minutes | CI's run time in README.md | FIGURE_DR8 |
| DR9: no row ran the function at the fast corners' own supply | row function_all (every corner at its own VDD) in signoff/rakel.limits.toml | built; results in README.md |
