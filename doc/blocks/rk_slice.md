# rk_slice: the column tile (typed by cells/gen/gen_levels.py)

The block that gets drawn: 8 rk_cell5t on BLT (word lines 0-7, top half rails VDHT/VSLT), 8 on BLB
(word lines 8-15, bottom half rails VDHB/VSLB), the precharge/equalizer rk_preq, the sense amplifier
rk_sa and its drivers rk_sad, the write driver rk_wdrv. The column's data latch rk_dlat and its
output stage rk_dout sit outside the slice, in the macro's top. The macro rk_sram16x16 is sixteen
slices side by side, their sixteen latches and outputs, rk_rowdec, rk_ctrl, rk_replica, one rail
switch rk_railsw per half and the write header rk_wdhdr.

Ports: `WL0..WL15 VDHT VSLT VDHB VSLB PRE ISO SAE WEN DL A3 SAT SAB VDW VDD VPP VHALF VSS`. VDW (the
write pull-ups' supply from the shared header rk_wdhdr) is one more than the architecture's list,
which predates the shared header.

## Wire loads it holds until it is drawn (each an estimate, with its length)

| Net | Load | Basis |
|---|---|---|
| BLT, BLB | 4.0 fF each | Metal2 over 8 cell heights (20 um at 0.2 fF/um) |
| SPL, SNL | 0.8 fF each | Metal1, 4 um |
| WL0..WL15 | 0.6 fF each | the slice's share of a word line: Metal1 across one cell width (3 um) |
| VDHT, VSLT, VDHB, VSLB | 25 fF each | the slice's share of the architecture's estimate of about 0.4 pF a rail (128 cells, n-well and wire), taken whole on top of the cells' own devices: a conservative load for the rail switch |

Wiring outside the slices sits in the top (rk_sram16x16): the control lines across 16 column
pitches, VDW, RWL, WAT/WAB to the rail switches (50 um each), and each column's latch nodes to its
output stage (6 um each). Once the slice is extracted, its netlist replaces all of the table's loads.

## The column benches and the slice bench

- `rk_slice1` (typed by the same script) is one slice with its latch and output stage, the macro's
  row decoder, replica, rail switches, write replicas (rk_wrep; their flips WDT and WDB are ports,
  left open in the column benches, whose WA edges are the bench's) and write header; the other
  fifteen slices are estimated loads
  (on each word line 15 access gates of 3.0 fF and their wire, on each half rail 15 slices' share and
  their 120 cells' devices at about 1 fF a cell: 495 fF). The column benches split, disturb and write
  (benches/gen/gen_benches.py) run on it, the controller's lines driven by the bench.
- `benches/slicerw.sp` (configuration signoff/slice.toml, row slice_rw of the locked
  signoff/slice.limits.toml): the slice alone writes 1 into row 2 and 0 into row 13, reads both, then
  the inverse (cycle list tests/cases/cycles/slicerw.txt). Every control line comes through a real
  driver: kit buffers at VDD for WEN, DL, A3 and the rail switches' WA (buf_4); kit buffers on a bench
  VPP supply for PRE, ISO, SAE and the two word lines used (the other fourteen held at 0). VDW comes
  from rk_wdhdr, the half rails from one rk_railsw per half. A read's SE is a fixed time (1.8 ns after
  the word line's source; no replica here); it is right when the selected half's latch node is above
  the other by more than VDD/2 at +7.5 ns.

## Notes moved from the netlists

These stood in the headers that cells/gen/gen_levels.py wrote into `cells/rk_slice.spice` and
`cells/rk_slice1.spice`, and in the script's own docstring; the netlists keep a short summary.

- Wire loads are estimates, each with its length: a cell is taken as 3.0 um wide (along the word
  line) and 2.5 um high (along the bit line); Metal1/Metal2 at about 0.2 fF/um with fringe. The
  outputs are committed beside the leaf blocks in cells/ and say in their first line that they are
  generated.
- rk_slice: 8 cells on BLT (word lines 0-7, top half rails VDHT/VSLT), 8 on BLB (word lines 8-15,
  bottom half rails VDHB/VSLB), rk_preq, rk_sa and rk_sad, and rk_wdrv (its pull-ups on VDW from the
  shared header rk_wdhdr). The column's data latch rk_dlat (DL) and output stage rk_dout (SAT/SAB)
  sit outside the slice. Until the slice is drawn, its schematic carries the wire loads its
  extraction will replace: the bit lines, the SA nodes, and the slice's share of each word line and
  each half rail.
- rk_sram16x16: sixteen slices, their data latches and output stages, the row decoder, the
  controller, the replica (on the unswitched rails VDH/VSL) and one rail switch and one write
  replica rk_wrep per half (write assist; the replica's flip WDT or WDB ends WA in rk_ctrl); only the
  wiring outside the slices is there (WDT, WDB 50 um each; RWL and PRE 40 um more each to the
  write replicas).
- rk_slice1: one column of the macro with its row decoder, replica and the two rail switches, for
  the column benches (split, disturb, write). No controller: its outputs (AL0..AL3, WLEN, TSEL, PRE,
  ISO, SAE, WEN, OLE, WAT, WAB, HE) are ports, driven by the bench; SE (the replica's) and WDT, WDB
  (the write replicas', after SE) are ports too. RWL is not a port: a deck with rk_ctrl on this
  level needs it (benches/blocks/wrep_write.sp writes the level out instead).
  Decoder, replica, rail switches, slice, data latch, output stage and write header are those of
  rk_sram16x16. The other fifteen slices are estimated loads: on each word line their access gates
  (3.0 fF a cell) and word-line wire; on each half rail their share and their cells' devices (about
  1.0 fF a cell); each control line its wire across sixteen columns.
