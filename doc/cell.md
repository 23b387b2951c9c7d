# rk_cell5t: the multi-power 5T cell

After Itoh, Shaik, Amara, "0.5-V sub-ns open-BL SRAM array with mid-point-sensing multi-power 5T
cell" (ISCAS 2015), section II. Schematic: `cells/rk_cell5t.spice`. Both inverters run VDH
(VDD + 0.2 V) to VSL (0.2 V); the access nMOS Ma joins N1 to the bit line under a 1.2 V word line;
bit lines rest at VDD/2 and a read is sensed against the other half's line at VDD/2.

## Sizes (W/L in um)

| Device | Role | Size | Why |
|---|---|---|---|
| Ma | access | 1.2/0.35 | write of 1: lifts N1 past I2's trip against Md, soon enough in the array's slowest cells; L 0.35 for a lower threshold under 0.6 V of back-bias |
| Md | I1 pull-down | 0.15/0.13 | weakest and least leaky nMOS: fights the write of 1 |
| Ml | I1 pull-up | 0.4/0.35 | holds N1 against Ma in a read of 1; long for leakage |
| Mdb | I2 pull-down | 2 x 0.15/0.18 | lower threshold: I2 turns N2 over sooner in a write |
| Mlb | I2 pull-up | 0.15/1.0 | weak and long: low leakage, lowers I2's trip |

The kit has one thin-oxide threshold flavour, and its nMOS threshold falls with channel length
(doc/devices.md): the reference design's higher-threshold Md, Mlb and Mdb (section II-B) are not
available, so their roles are taken by sizing alone.

## One-cell figures (schematic)

Run: `scripts/onecell "wa=1u" CORNER` (the cut's sizes) on `benches/cell/onecell.sp`: ideal 200 ps
word-line ramp at 1.0 ns, written line through 1.5 kohm, 12 fF lines. tw1/tw0: time from t = 0 to
N1 past 90% of its swing (subtract about 1.1 ns for the time from the word line's 50% point).
r1min: N1's lowest point in a read of 1; r0max: its highest in a read of 0; bl1/bl0: the read line
1 ns after the word line.

| Corner | tw1 ns | tw0 ns | r1min V | r0max V | bl1 V | bl0 V |
|---|---|---|---|---|---|---|
| tt 0.80 V 27 C | 2.78 | 1.16 | 0.708 | 0.400 | 0.789 | 0.203 |
| ss 0.75 V 0 C | no flip | 1.16 | 0.650 | 0.423 | 0.723 | 0.235 |
| sf 0.75 V 0 C | no flip | 1.16 | 0.670 | 0.414 | 0.749 | 0.218 |
| ff 0.85 V 85 C | 1.68 | 1.16 | 0.776 | 0.382 | 0.868 | 0.201 |
| fs 0.85 V 85 C | 1.91 | 1.16 | 0.752 | 0.389 | 0.842 | 0.201 |

I2's trip (VM, from a DC sweep of the cut's I2 alone, `scripts/spsim` on the DC deck's sizes):
0.545 V tt, 0.559 V ss, 0.582 V sf, 0.487 V ff, 0.489 V fs.

Hold current per cell at ff 0.85 V 85 C (two cells, one in each state, WL at 0, line at VDD/2, from a
20 ns transient after .ic): 0.24 nA storing 1, 1.07 nA storing 0.

## What it means

- Reads are strong at every corner: a read of 0 takes the line to VSL (the whole 175 mV at
  0.75 V) and a read of 1 lifts it by 300 mV or more within 1 ns.
- **A write of 1 is too slow at ss and sf, 0.75 V, 0 C** (doc/attempts/write_t90.md): in the
  one-cell bench N1 stalls near 0.58-0.67 V within a 2.8 ns word line, where I2's pull-down is below
  threshold; in the column bench the flip completes in 35 of 40 runs at ss, 2.7-4.0 ns after the word
  line rose (limit 2 ns). This is the cell's limit in this cut; the rows that need it stay pending.
- Read-0 disturb is set by the word line's rise kicking N1 through Ma's gate (N1 reaches 0.38-0.42 V
  from VSL in the one-cell bench's 200 ps ramp) against I2's trip, which is lowest at ff 85 C
  (0.487 V). With the real word-line driver the kick is smaller: the read_disturb row is met, worst
  145.2 mV over 40 mismatch runs at ff 85 C (`benches/disturb.sp`, CI run of commit 2c742f7).

## With the write assist (rk_railsw), present sizes unchanged

The cell was **not re-sized** in this step: the sizes above are the ones measured with the assist.
Bench: `benches/blocks/wa_write.sp` (schematic): one top half of one column, 8 rk_cell5t on BLT on
the switched rails VDHX/VSLX (each rail also 0.38 pF for the other 120 cells, n-well and wire), the
rails from rk_railsw, BLT/BLB from rk_wdrv (second cut, unchanged), word lines from a bench VPP
driver (1.5 ns), WA through sg13g2_buf_1 + sg13g2_buf_8, rising with the word line at ss and
falling about 1.0 ns after it; WEN 1.5 ns ahead of the word line (rk_wdrv needs about 1 ns at ss to
drive its line; with WEN 0.5 ns ahead the line was still at 0.22 V 0.66 ns after the word line and
the write of 1 failed). Times from the word line's 50 %:

| Run | t90 write 1 | flip (N2 mid-rail) | t90 write 0 | WA rise / fall after WL | VDHX shift / return after WA | other rows |
|---|---|---|---|---|---|---|
| ss 0.75 V 0 C | 1.76 ns | 1.19 ns | 0.06 ns | -0.02 / 1.01 ns | 0.55 / 0.77 ns | 1 kept (min 0.749 V = VDD while shifted), 0 kept (max 0.2003 V) |
| sf 0.75 V 0 C | 1.30 ns | 0.41 ns | 0.04 ns | -0.32 / 0.69 ns | 0.41 / 0.57 ns | kept |
| ss 0.85 V 0 C | 1.16 ns | 0.84 ns | 0.05 ns | -0.41 / 0.60 ns | 0.32 / 0.58 ns | kept |
| ff 0.85 V 85 C | 0.74 ns | 0.11 ns | 0.04 ns | -0.64 / 0.36 ns | 0.20 / 0.36 ns | kept |
| ss 0.75 V 0 C, mismatch seeds 1-4 | 1.80, 2.31, 2.87, 1.78 ns | 1.09, 1.36, 1.37, 0.98 ns | 0.06 ns | as ss | 0.53-0.56 / 0.76-0.80 ns | seeds 2 and 3: the first write of 1 (row 1) did not complete within its pulse |

Mismatch runs: the deck spsim wrote for ss with `.lib ... mos_ss_mismatch` and `set rndseed=N` in
its start-up file (build/spsim/wa_write/ss_mm_seedN). **Write t90 fails over mismatch at ss
(2 of 4 runs over 2 ns, 2 of 8 cell writes incomplete)**: the flip itself takes 1.0-1.4 ns because
the rails are shifted only 0.55 ns after WA (aim 0.2 ns) and return 0.77 ns after it falls.

Not done in this step: the re-sizing for read stability and leakage (Mdb at L = 0.13 um, VM(I2)
>= VDD/2 + 0.15 V, read disturb >= 150 mV at ff 85 C, hold <= 0.55 nA); it needs the rails to move
in 0.2 ns first, since each sizing step trades away write margin that the slow shift already uses.

## Notes moved from the netlist

These stood as comments in `cells/rk_cell5t.spice`; the netlist keeps a one-line reason per device.

- Ports: `BL WL VDH VSL VSS`. The word line WL swings to VPP = 1.2 V. VDH is VDD + 0.2 V, VSL 0.2 V.
- nMOS bulks on VSS, so VSL back-biases Md and Mdb by 0.2 V; pMOS wells on VDH. In hold Ma's
  gate-source bias is negative in both states (WL at 0, source at VSL or at VDD/2).
- Sizes were chosen from the device survey (doc/devices.md) and the one-cell runs (above):
  - write 1 is the hard case: Ma must lift N1 from VSL past I2's trip (which sits in weak inversion
    near VSL + VDD/2) against Md, whose gate sits at VDH; the kit's halo implants make a longer nMOS
    stronger (lower Vth) but leakier, so Md stays minimum and Ma is wide at a moderate L.
  - every off device in hold sees the full VDD: the devices that are off in a stored state are kept
    near minimum width, the pMOS long (a longer pMOS here leaks less, unlike the nMOS).
- Ma 1.2/0.35: about 3x Md's W/L; L 0.35 um lowers Vth (reverse short-channel effect) for write-1
  headroom with 0.6 V of source-bulk bias. At 1.0/0.35 a written 1 got N1 past I2's trip at every
  corner, but over the whole macro's cells at ss 0.75 V 0 C (the write bench, 40 draws, 16 written
  1s each) the slowest flipped up to 1.55 ns after the word line, 0.7 ns behind a nominal cell and
  after the write replica had ended the assist in 2 of 80 writes; at 1.2 um the slowest flips in
  time (doc/attempts/write_t90.md, attempt 20). The cost: a harder kick on N1 when the word line
  rises and a stronger pull toward the line in a read of 1 (read_disturb 132.4 mV worst at ff 85 C,
  138.7 mV at 1.0 um), a read-0 split smaller in 36 of 40 draws (by 2.0-6.9 mV in the draws under
  100 mV; cause not traced, likely the access's overlap kicking the line up), and tcq 0.08 ns longer at ss 0 C (6.216 ns); hold_leak stays 2.62 nA/bit (the CI runs of
  58187f3 and, at 1.0 um, ee4e6fe).
- Md 0.15/0.13: off in a stored 1, about 0.2 nA at ff, 85 C with the 0.2 V back-bias.
- Ml 0.4/0.35: holds N1 against Ma during a read of a 1 (Ma at Vgs about 0.8 V); L 0.35 um cuts its
  off-current (stored 0) about 5x against L 0.13 um.
- Mdb two 0.15 um fingers at L 0.18: the narrow fingers and the slightly longer channel lower its
  Vth, so I2 turns N2 over in about 1.7 ns at tt when a written 1 lifts N1 to about 0.65 V (I2 works
  near or below threshold). Cost: about 1.1 nA off-current in a stored 0 at ff, 85 C, and I2's trip
  falls to about VDD/2 + 0.06 V there (read-0 disturb margin).
- Mlb 0.15/1: weak and long, lowers I2's trip toward a written 1, leaks about 50 pA.
