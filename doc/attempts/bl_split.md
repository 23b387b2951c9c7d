# bl_split: bit-line split at SE, worst of 40 mismatch runs, ss 0.75 V 0 C (limit >= 80 mV)

Every figure here is from the schematic (column bench `benches/split.sp` on rk_slice1, run with
`signoff sim signoff/rakel.toml split --corner ss --samples 40 -j 2`). The read of 0 is the slower
polarity: its line can fall only VDD/2 - VSL = 175 mV (less PRE's kick of 16-22 mV), toward VSL,
through Ma in series with Md, the cell's minimum pull-down.

## Attempt 1: the first-cut replica and cell (CI run of 7e52f09)

Replica on VPP, K = 1, WL to SE 1.09-1.30 ns. Read of 0: 33.8-136.5 mV, 9 of 40 runs under 80 mV
(99.5 mV nominal). The read of 1 found no written 1 (no write assist then). Missed: the spread comes
from the cell's read current (the split follows the selected line's level at SE with a correlation of
-0.999; with WL to SE only +0.39), and Md (0.15/0.13, the cell's weakest device, sized so that a
write of 1 could flip it unassisted) sets that current.

## Attempt 2: the same, with the rails switched in writes (macro of 5da1dbd)

Rail switches in the column bench (the bench's WA from +0.2 to +2.8 ns). Read of 0: 31.7-132.0 mV, 7 of
40 runs under 80 mV, the four lowest 31.7, 61.8, 63.3, 68.7 mV (99 mV nominal). Unchanged, as expected: the assist moves
no rail in a read. The read of 1 failed in all 40 runs for another cause: the bench's first write
after power-up met VDW (rk_wdhdr) at 0.06 V (doc/failures.md).

## Attempt 3: Md widened to 0.3/0.13 (a trial copy, not taken)

With the write assist the cell's pull-down need not be minimum for the write of 1 alone. Read of 0:
65.8-134.7 mV, 1 of 40 runs under 80 mV, the lowest 65.8, 89.2, 90.7, 90.8 mV (111 mV nominal; 134 mV nominal with Md 0.45/0.13). Missed by
one run (65.8 mV), and not taken: with the write path of that commit 7 of 40 assisted writes of 1 at
ss 0 C did not flip (Md 0.45: the nominal write of 1 failed); Md's off-current in a stored 1 doubles.
Next: a faster write path (rails shifted before the word line, a written line that rises without a
dip) leaves room for Md at 0.3 um, and a longer WL to SE (1.2 ns nominal against the 1.4 ns budget).

## Attempt 4: Md 0.3/0.13 again, with the present write path (a trial copy, not taken)

The write path of attempt 3's "next" is in: the rails shift before the word line rises (WA 1.15-1.36
ns before it at ss), the written line rises without a dip, the word line stays up about 2.05 ns, and
the write header is on from HE before any pull-up (doc/failures.md 72). Write bench at ss 0 C, 40
runs (`signoff sim signoff/rakel.toml write --samples 40` on a copy with Md 0.3/0.13): the write of
1 still failed in 2 of 40 runs (run 1: the timed write, flip 2.09 ns after the word line's rise,
after the word line had begun to fall; run 15: the preparing write of 1 into row 8, so the timed
write of 0 found nothing to flip); elsewhere flips of 1 took up to 1.22 ns (0.53-1.26 ns with Md
0.15). Not taken, for the same reason as attempt 3: the assisted write of 1 at ss 0 C has no room
for a stronger Md. The split was not rerun (attempt 3 gave 65.8 mV worst with this Md).

## Record: the split with the controller's own edges (not a change of the cell or the replica)

`signoff sim signoff/rakel.toml split --corner ss --samples 40` (CI's seeds), schematic, ss 0.75 V
0 C, 2026-12-25. Before: commit d880808's deck (the bench's fixed control times); after: commit
b729e14's deck (one column under the macro's controller rk_ctrl, with the RWL timer, the other
fifteen columns as a copy with m = 15), rerun on 5afd878 with the other half's word line printed
(the same figures). Read of 0 (the row's figure): before 57.3-124.1 mV, 6 of 40 under 80 mV (draws
1, 18, 20, 23, 30, 39); after **59.7-119.4 mV, 7 of 40 under 80 mV** (draws 15, 16, 17, 20, 21, 23,
24). Word line to SE, read of 0: before 1.09-1.31 ns, after 1.20-1.41 ns. Read of 1: before
292.5-318.5 mV; after 259.0-399.8 mV, where 12 draws had a second word line (WL8) in that read
(doc/failures.md, 91) and the other 28 split 284.7-331.4 mV. Still missed, for attempt 1's reason
(the cell's read-0 current through Md); the controller's longer word line to SE (up to 1.41 ns)
does not make up for it.
