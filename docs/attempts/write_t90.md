# write_t90 at ss, 0 C, 0.75 V: attempts

Row: write, both values: storage node past 90% of its VSL-to-VDH swing within 2 ns of word-line
rise, worst mismatch run, slow corner, 0 C. Status: **unmet**. Sign-off figure (`write.t90_ns`,
`benches/write.sp` on the one-column slice, schematic, 40 mismatch runs at ss 0 C, from the run logs of
the CI run of commit 2c742f7; signoff printed no value, since a measure of the overrun cycle failed): a written 1 reaches 90% in 35 of 40 runs, 2.70 to 3.97 ns after the
word line rose (mostly after the word line has fallen again: N1 was left past I2's trip and the cell
finished the flip by itself); in 5 runs not within the cycle. A written 0: 0.52-0.73 ns where the
controller had finished the previous access, and not within the cycle where it had not (the
controller overruns its cycle at ss, docs/blocks/rk_ctrl.md).

All attempts below are one-cell runs (schematic) of `benches/cell/onecell.sp` through
`scripts/onecell "SIZES" ss` (word line an ideal 200 ps ramp to 1.2 V at 1.0 ns, pulse 2.8 ns; the
written line driven from VDD through 1.5 kohm, 12 fF). Figures are N1, N2 and the line 2.9 ns after
the word line rose; a write of 1 has completed when N1 is near VDH (0.95 V) and N2 near VSL (0.2 V).
Sizes not named are the cell's (Ma 1.0/0.35, Md 0.15/0.13, Ml 0.4/0.35, Mdb 2 x 0.15/0.18,
Mlb 0.15/1.0, in um).

## Attempt 1: moderate access device, minimum I2
Tried Ma 0.6/0.25, Ml 0.6/0.25, Mdb 0.3/0.13 (one finger). Figure at ss: N1 = 0.535 V, N2 = 0.998 V:
no flip (sf: N1 = 0.554 V, no flip). Why it missed: I2 trips in weak inversion near VSL + VDD/2
(0.58 V at ss); Ma at 0.25 um has about 0.49 V of threshold under 0.6 V of source-bulk bias, so with
Md's gate at VDH (0.75 V of drive) Ma cannot lift N1 to the trip.

## Attempt 2: a much larger access device
Tried Ma 2.0/0.5, Ml 1.5/0.25, Mdb 0.3/0.13. Figure at ss: N1 = 0.620 V, N2 = 1.056 V: no flip
(sf: N1 = 0.644 V, no flip). Why it missed: N1 now passes I2's trip, but only by about 40 mV;
I2's pull-down Mdb then sees Vgs = N1 - VSL = 0.42 V against a threshold near 0.57 V (ss, 0 C,
0.2 V back-bias) and draws nA, so N2 (about 2.5 fF) stays up for tens of ns; N1 rising also couples
N2 above VDH through the I1 and I2 gate-drain capacitance, which strengthens Md. Longer Ma
(L = 1 um) at equal W/L gave less, not more (the one-cell DC runs: N1 = 0.66 V at W = 2 um for
both L = 0.5 and 1 um). A larger Ma also kicks N1 of a cell being read: N1 of a stored 0 rose to
0.56-0.58 V when the word line rose (read-0 disturb).

## Attempt 3: a lower-threshold I2 pull-down
Tried Ma 1.5/0.35 with Mdb 0.15/0.25 (and, in the cut, Ma 1.0/0.35 with Mdb 2 x 0.15/0.18): the
longer Mdb has about 0.1 V less threshold, so I2 turns N2 over with N1 lower. Figures at ss:
N1 = 0.615 V, N2 = 1.011 V (Mdb 0.15/0.25) and N1 = 0.579 V, N2 = 1.020 V (the cut): no flip.
At sf both now flip or start to (t90 2.3 ns with Mdb 0.15/0.25; the cut reaches N2 = 0.84 V),
and at tt the cut's t90 is 1.7 ns. Why it missed at ss: the same ceiling: N1 stays about 0.6 V,
where even the lower-threshold Mdb is below threshold at 0 C; a still longer Mdb lowers I2's trip
further toward VDD/2 (read-0 disturb margin at ff 85 C falls under 100 mV) and leaks about ten
times more (DR2).

## What the analysis says
At ss 0 C 0.75 V a written 1 needs N1 near VDD for Mdb to conduct uA (Vgs = N1 - VSL up to
0.55 V against Vth about 0.55 V), while Ma's ceiling VPP - Vth(Ma) with 0.7 V of source-bulk bias is
about 0.73 V and Md, driven by VDH, holds N1 down. With one threshold flavour of thin-oxide device,
the cell's ratio cannot bring N1 within reach of the trip at ss in 2 ns without breaking read-0
disturb or leakage. What is left to try: a write assist outside the cell (a bit line driven above
VDD, or a collapsed VSL or VDH on the written column during the write), which changes the
architecture's supplies or the write driver's rail, and is not taken in this cut.
