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
