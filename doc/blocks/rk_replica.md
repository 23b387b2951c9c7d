# rk_replica: dummy-column timing for sense enable

Cell: `cells/rk_replica.spice`. Ports, in order: `RWL TSEL PRE SE VDD VDH VSL VPP VSS`.

- RWL: replica word line from rk_rowdec (0..VPP), rises and falls with the selected word line.
- TSEL: registered test pin (0..VDD). TSEL = 1 fires SE about 20% earlier (weak-cell screen).
- PRE: precharge (0..VPP), high in idle; falls before the word line rises, rises at the end.
- SE: sense enable to rk_ctrl (0..VDD). Rises once the dummy line is near mid-swing; falls after
  PRE rises (1.25 ns later at ss, 0.75 V, 0 C).
- VDH is not used in this cut; it stays in the port list.

## What it does

A dummy bit line DBL, loaded like a real bit line (seven access drains: two 1.2/0.35 um as the
cell's, five 1/0.35 um; 5 fF of wire and junctions), is precharged to VDD by a pMOS while PRE is high. When RWL rises, one dummy path
pulls DBL toward VSL. That path is Ma1 (the cell's access device) in series with Md1, a 0.15/0.5 um
nMOS whose gate is also on RWL and whose source is on VSL. The detector's first stage runs from
VPP: a header pMOS (gate PRE, off in idle), an input pMOS (gate DBL) and an nMOS (gate DBL). It
trips when DBL is at about 0.47 V, which is mid-swing between VDD and VSL at 0.75 V. Two VDD
inverters follow and give SE. TSEL = 1 enables a second, weaker path (Ma4, Md4 0.15/1.5 um, and
the enable Mt4 to VSS).

Device count: 23 MOS and one capacitor (the wire estimate).

## Why the sizes

| Device | Size W/L um | Why |
|---|---|---|
| Ma1, Ma4 | 1.2/0.35 | the cell's Ma: same drain junction on DBL and same gate load on RWL |
| Md1 | 0.15/0.5, gate RWL, source VSL | sets the line's speed. It has 1.0-1.2 V of gate drive at every corner and supply, so WL -> SE hardly depends on VDD or on the corner. L = 0.5 gives about 1.3 ns at ss, 0.75 V, 0 C. With its source on VSL, the off pair (Ma1, Md1) has -0.2 V gate-source in hold and leaks 0.01 nA at ff, 85 C; the same pair to VSS leaked 2.9 nA |
| XMr1, XMr4 | 0.15/0.13, gate PRE, to VSL | reset X1 and X4 to VSL while PRE is high. When RWL falls it kicks X1 to -0.32 V, and without the reset the next access started from wherever X1 had recovered to: at ss, 0.75 V, WL -> SE was 1.32 ns for the first access and 1.23 ns for the next, 14 ns later. With the reset it is 1.31 / 1.28 ns. The slow recovery also showed as 6-10 nA of VDD current for tens of ns after each access. The reset also holds Ma4 at -0.2 V gate-source in hold with TSE = 1 |
| Md4 | 0.15/1.5, gate RWL | three times Md1's length: a weaker path for the test step (19-28% earlier SE) |
| Mt4 | 1/0.13, gate TSEL, to VSS | the test enable. To VSS it has the whole VDD of drive; it is wide so that Md4, not the enable, sets the step |
| XMo1..5 | 1/0.35, gate VSS, source VSL | idle access drains: the rest of a real line's load; 0.2 um narrower than the cell's access (1.2 um), so DBL carries well under 1 fF less junction than a real line (estimate) |
| CDBL | 5 fF | Metal2 over eight cell heights plus the periphery's junctions. An estimate, to be set from the extracted bit line (R11) |
| XMpre | p 1/0.13 | precharge: brings DBL back to VDD within about 1 ns at ss |
| PRE inverter | p 0.3, n 0.3 | drives XMpre's gate at VDD. Its pMOS is off while PRE sits at VPP |
| XMsh (header) | p 1/0.13, gate PRE, on VPP | off in hold: its gate is at its source, VPP. It sits on top so that PRE's rise kicks its drain node H and not S1 |
| XMs1p | p 0.4/0.13, gate DBL, from H | the input. Once DBL is at VSL it has 1.0 V of gate drive. It was 0.55 V for the old VDD inverter, which made SE 5 ns late (R14) |
| XMs1n | n 1/0.13, gate DBL | holds S1 low while DBL is at VDD, against the input pMOS's VPP - VDD of drive. 0.4 : 1.0 puts the trip at 0.47 V (ss, 0.75 V) |
| XMsr | n 0.3/0.13, gate PRE | resets S1 when PRE rises. SE falls 1.25 ns after PRE instead of 2.0 ns, and S1 peaks at 1.24 V instead of floating up to 1.51 V |
| stage 2 | p 0.3, n 0.3 | S1 swings 0..VPP, so the nMOS has 1.2 V of drive. It is off in hold (0.4 nA at ff, 85 C) |
| stage 3 | p 1.2/0.18, n 0.3/0.13 | drives SE and about 12 fF. The pMOS is off in hold: at L = 0.18 it leaks 1.3 nA at ff, 85 C (3.4 nA at L = 0.13) |

### Why the dummy is not the cell's Ma + Md (gate VDH)

For a usable split of a read of 0 (the slower polarity in every run here), the cell needs about
the same time at ss, 0.75 V as at ss 0.85 V or tt. The reason is that the read-0 line's headroom,
VDD/2 - VSL less the 22 mV PRE kick, is smallest at 0.75 V.

| Run | cell: WL to 100 / 120 / 140 mV of read-0 split |
|---|---|
| ss 0.75 V 0 C | 1.25 / 1.68 / 3.21 ns |
| sf 0.75 V 0 C | 0.94 / 1.26 / 2.30 ns |
| ss 0.85 V 0 C | 0.49 / 0.60 / 0.74 ns |
| tt 0.80 V 27 C | 0.49 / 0.62 / 0.80 ns |
| ff 0.85 V 85 C | 0.32 / 0.38 / 0.47 ns |

A dummy made of the cell's Ma and Md runs near threshold at ss, 0 C (gate drive VDD - VSL). With
the VPP detector and K = 2 such dummies, SE came at 1.25 ns at ss 0.75 V but at 0.55-0.58 ns at tt
and 0.34-0.36 ns at ff. That gave 107-115 mV at tt and ff, and 89 mV at sf. The RWL-gated long
nMOS keeps WL -> SE within 0.94-1.31 ns over all six runs. The replica now fires at a nearly fixed
time that meets the ss, 0.75 V budget, rather than tracking the cell's speed. At ff this spends
about 0.5 ns that the cell does not need.

## Figures (schematic)

Bench: `benches/blocks/replica_track.sp`. It is one column as in rk_slice1: rk_rowdec, rk_replica,
8 + 8 rk_cell5t with the slice's word-line and bit-line loads, the column periphery (then rk_column), and SE loaded with 12 fF.
There is no controller; PRE, ISO, SAE, WLEN, AL0..3 and TSE come from PWL sources through
sg13g2_buf_1. The cells are set by .ic for the bench only, not written. There are four reads: read
1 (row 0), read 0 (row 8), then both again with TSE = 1. Run by `scripts/spsim
benches/blocks/replica_track.sp CORNER [VDD]` (about 24-30 s of one thread).

WL -> SE runs from the selected WL at 50% of VPP to SE at 50% of VDD. The split is |BLT - BLB| at
that SE point. Pre-WL is both lines when the WL is at 5% of VPP (R15). VHALF is 0.375 / 0.4 /
0.425 V.

| Run | WL->SE read 1 / read 0 | split at SE read 1 / read 0 | TSE=1: WL->SE (step), read-0 split | pre-WL BLT, BLB: read 1; read 0 | Q |
|---|---|---|---|---|---|
| ss 0.75 V 0 C | 1.31 / 1.28 ns | 328 / **102 mV** | 1.04 ns (-19%), 87 mV | 0.354, 0.352; 0.351, 0.354 V | right |
| ss 0.85 V 0 C | 1.30 / 1.27 ns | 298 / 179 mV | 0.97 ns (-23%), 163 mV | 0.405, 0.403; 0.403, 0.405 V | right |
| tt 0.80 V 27 C | 1.03 / 1.01 ns | 347 / 152 mV | 0.77 ns (-23%), 137 mV | 0.379, 0.377; 0.377, 0.379 V | right |
| ff 0.85 V 85 C | 0.99 / 0.98 ns | 394 / 183 mV | 0.70 ns (-28%), 171 mV | 0.403, 0.402; 0.402, 0.403 V | right |
| sf 0.75 V 0 C | 0.96 / 0.94 ns | 333 / 99 mV | 0.76 ns (-19%), 83 mV | 0.353, 0.352; 0.352, 0.354 V | right |
| fs 0.85 V 85 C | 1.22 / 1.21 ns | 383 / 185 mV | 0.88 ns (-27%), 177 mV | 0.404, 0.402; 0.402, 0.404 V | right |

SE fired in all four reads of every run (DR1). At ss, 0.75 V the time splits into RWL -> S1 at
mid-rail, 0.84 ns (DBL is at 0.47 V when S1 trips), and S1 -> SE, 0.50 ns (two VDD inverters). SE
falls 1.25 ns after PRE rises. S1 peaks at 1.24 V. DBL and X1 dip to -0.25 V and -0.32 V when RWL
falls.

Mismatch at ss, 0.75 V, 0 C: 8 runs. Each is the bench's own netlist with `mos_ss_mismatch` and a
seed in its start-up file (run folders `build/spsim/replica_track/ss_mm_seed1..8`).

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| WL->SE read 1 / read 0 ns | 1.41/1.35 | 1.25/1.20 | 1.28/1.26 | 1.30/1.27 | 1.24/1.21 | 1.31/1.26 | 1.38/1.34 | 1.31/1.28 |
| read-0 split mV | 69 | 83 | 107 | 94 | 117 | 92 | 99 | 102 |
| TSE=1 read-0 split mV | 53 | 69 | 91 | 78 | 103 | 75 | 82 | 87 |

The same check in the column deck of that time, `benches/split.sp` with the first-cut controller inside
rk_slice1 (since replaced; the column deck now runs without a controller), under `scripts/spsim`:
- tt: WL -> SE 0.86 ns in both reads, split 330 / 148 mV.
- ss, 0.75 V: WL0 -> SE 1.13 ns. That deck's SE carries only the controller's gate, not 12 fF.
  The split there is -89 mV because the written 1 did not take in rk_slice1, which has no rail
  switch. The read of 0 is missed: the controller's first access runs until PRE rises at 63.5 ns.

Hold current of rk_replica, each supply from its own source. "Hold" is the state reached from the
operating point before the first access (1-3.5 ns). "After" is 70-80 ns, 13 ns after the last PRE
rise. TSE = 0 unless stated.

| Run | VDD hold | VDD after | VDH | note |
|---|---|---|---|---|
| ff 0.85 V 85 C | 1.87 nA | 1.46 nA | 0 | 1.87 nA with TSE = 1 held |
| fs 0.85 V 85 C | 0.37 nA | 0.35 nA | 0 | |
| tt / ss 0.75 V | 0.03 / 0.002 nA | 0.03 / 0.002 nA | 0 | |

The VPP stage draws nothing in hold, because its header is off. The old cut measured 6.4 nA from
VDD at ff 85 C (its 0.6-1.2 um output devices).

## Not done, open

- **The read-0 split at SE at ss and sf, 0.75 V, is 99-102 mV nominal, below the 140 mV target.**
  Over 8 mismatch runs at ss it is 69-117 mV, and one of 8 is below 80 mV. With TSE = 1 it is
  53-103 mV. The cell reaches 140 mV
  only 3.2 ns after the word line at ss, 0.75 V (108 mV at 1.4 ns), so no replica timing within
  the 1.4 ns budget meets it. It needs a stronger read-0 path in the cell, less PRE kick (R15: the
  lines sit 21-23 mV below VDD/2 before the word line), or a larger WL -> SE budget.
- WL -> SE over mismatch at ss, 0.75 V reaches 1.41 ns (seed 1), at 1.31 ns nominal. Moving the
  nominal earlier costs split that is already short.
- TSE = 1 at ss, 0.75 V leaves 87 mV (nominal) for the screen.
- DBL and X1 go to -0.25 V and -0.32 V when RWL falls. DBL stays there until PRE rises: about
  3 ns in the bench, and 7.5 ns at ss in the macro deck. X1 stays there until PRE resets it. The
  n+ junctions are forward-biased by that much meanwhile. That is below diode turn-on, but it is
  not measured.
- DBL's load is an estimate. K and Md1's length must be set again from the extracted bit line
  (R11). The 8th access drain is not copied (seven drains plus the detector's gates).
- In the macro since this cut: the CI run of 7e52f09 (schematic) gives WL -> SE 1.09-1.30 ns at ss
  over 40 mismatch runs of `split`, and SE fired in every timed read of `function` at every corner
  (README, Results). At ff the replica gives about 0.5 ns that the cell does not need.

Note: `benches/blocks/replica_track.sp` instantiated `rk_column`, the column periphery level that
the macro's move to sixteen `rk_slice` tiles retired, and did not run until it was mended: it now
instantiates the column periphery of rk_slice1 (rk_wdhdr, rk_dlat, rk_wdrv idle, rk_preq, rk_sa,
rk_sad, rk_dout, the slice's SA-node and SA-rail loads). The figures above are from before that
change. Its run at the crossings and at tt and ss 0.75 V 0 C (`scripts/crossings replica_track`,
doc/crossings.md) gives WL to SE 1.28-1.31 ns at ss 0.75 V 0 C and 1.36-1.39 ns at ss 0.75 V 85 C,
and a read-0 split of 101 mV at ss 0.75 V 0 C (nominal run). The replica's timing in the macro is
printed by `split` and `read` (WL to SE, SE times).

## Notes moved from the netlist

These stood as comments in `cells/rk_replica.spice`; the netlist keeps a one-line reason per device.

- SE (VDD level) stays high until PRE rises again (S1 is then reset and DBL precharged). The first
  stage trips once DBL is near mid-swing between VDD and VSL (about 0.47 V).
- Why this form (R14): the earlier cut bottomed DBL at VSL and detected it with a VDD inverter, whose
  pMOS saw only VDD - VSL = 0.55 V at ss 0 C: SE came about 5 ns after the word line. Here the first
  stage's pMOS sits on VPP (1.0 V of gate drive once DBL is at VSL) and its trip is set against VPP
  and the nMOS threshold, not against VDD.
- Why the dummy's pull-down is gated by RWL (not by VDH as a cell's Md): the read of 0 needs about
  the same time at ss 0.75 V as at ss 0.85 V or tt for a usable split (1.2-1.7 ns at ss 0.75 V, the
  line's headroom VDD/2 - VSL being smallest there), while a dummy with the cell's Md (gate drive
  VDD - VSL, near threshold at ss 0 C) runs 2.5-4 times faster at tt and ff than at ss 0.75 V and
  would fire SE before 110 mV of split there. A long nMOS under 1.0-1.2 V of gate drive is nearly
  independent of VDD and of the corner (WL -> SE 1.27-1.31 ns at ss 0.75 and 0.85 V, 0.94-1.22 ns
  at tt, ff, sf, fs).
- It stores nothing (no latch), so the VDD-precharged line cannot write it (DR1).
- K: one dummy path; its strength (Md1's length) sets WL -> SE at ss 0.75 V 0 C to about 1.3 ns.
- Md1's source on VSL: DBL floors at VSL as a read-0 line does, and in hold its gate-source is
  -0.2 V (the off pair leaks about 0.01 nA at ff 85 C; the same pair to VSS leaks about 3 nA).
- XMr1: RWL's fall kicks X1 to about -0.3 V; without the reset the next access started from
  wherever X1 had recovered to (WL -> SE 1.32 ns for a first access, 1.23 ns for one 14 ns after
  another, at ss 0.75 V).
- Mt4 to VSS: to VSL its gate saw only 0.55 V at ss 0 C and it gave no step.
- CDBL 5 fF: Metal2 over eight cell heights (about 12 um at 0.2 fF/um) plus the column periphery's
  junctions (about 3 fF).
- XMsr: with the reset SE falls within about 1.3 ns of PRE at ss instead of 2 ns, and S1 no longer
  floats up to 1.5 V when the header turns off.
- XMs3p at L 0.18 leaks about 1.3 nA at ff 85 C where L 0.13 leaked about 3.4 nA.
