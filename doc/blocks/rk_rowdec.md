# rk_rowdec: row decoder and level-shifting word-line driver

Cell: `cells/rk_rowdec.spice`. Ports, in order:
`AL0 AL1 AL2 AL3 WLEN WL0 .. WL15 RWL VDD VPP VSS`.

- AL0..AL3: latched row address, 0..VDD, AL0 the LSB. Must be settled before WLEN rises
  (it feeds a static predecode). The benches give 1 ns of set-up; shorter set-up was not tried.
- WLEN: 0..VDD. WLi goes 0 -> VPP while WLEN=1 and AL=i; every WL is at VSS while WLEN=0.
- RWL: 0..VPP. Follows WLEN through a copy of a row's path, for rk_replica.
- Input load on the WLEN pin: three 1.5 um nMOS feet (L 0.13) and ten pMOS gates (nine of
  0.15 um, one of 0.30 um). A kit buf_1 at ss, 0.75 V gives about 0.3 ns 10-90% on it. All figures below count
  from WLEN at the pin (50% of VDD), so a stronger WLEN driver in rk_ctrl only helps.

## Circuit

- Static 2-bit predecode at VDD: four address inverters and eight NOR2s give DA0..3 (AL[1:0])
  and DB0..3 (AL[3:2]). They are not in the timed path.
- Eight level shifters, one for each predecoded line, plus one for the replica. Each shifter has a
  split input: the predecoded line's nMOS (1.0/0.25 um) in series with its group's WLEN foot
  (1.5/0.13 um, shared by the four lines of a group because only one of them fires). This pulls
  the complement node HBxk to VSS. The node's only pull-up is a 0.15 um pMOS with its gate on
  WLEN. While WLEN is up, that pMOS has only VDD-VPP (-0.35 to -0.5 V) across gate and source, so
  the VDD-driven input wins even at sf, 0 C, 0.70 V. When WLEN falls, the pMOS gets the full VPP
  and resets the node quickly. An output inverter at VPP, with its pull-up made of two pMOS in
  series, gives HA0..3 and HB0..3. In hold all eight lines are low.
- Per row: NAND2(HA i mod 4, HB i div 4) at VPP and an inverter driver (2.0 um n, 2.0 um p). The
  pull-ups of the 17 drivers hang from one header pMOS (XHDR, 4/0.15 um, rail VPW). A small extra
  shifter drives the header's gate (HG). It shares the replica's foot and is on while WLEN is up.
  In hold the header is off, and every driver pull-up is stacked on it.
- Replica: a shifter with its address input tied to VDD and a foot of its own, the same NAND2
  (top input tied to VPP, HR on the bottom device), and the row driver scaled to RWL's 10 fF
  (0.7 um). HR carries three NAND2 gate loads. The driver scale and the load count are trims
  chosen so that RWL tracks a WL.

### How this differs from the planned structure, and why
The structure first written followed the architecture's plan exactly: a NAND3(WLEN, address) and an inverter at
VDD feeding a cross-coupled shifter with current limiters, and the row drivers with two pMOS in
series. At ss, 0.75 V, 0 C it reached WL 1.84 ns after WLEN rose and went below 0.1 V 1.66 ns after
WLEN fell. At that corner a VDD FO4 is 190 ps (measured), and the two VDD gates plus their slow
edges used about 1 ns of the 0.9 ns budget. So the WLEN gating moved into the shifter's input
(the split input), and the address predecode became static. It is still a 2-bit predecode
gated by WLEN, with 8 shifted lines that are low in hold, but the gating now happens at the
shifter instead of in a VDD gate. The shifter is not a cross-coupled pair either: its one
pull-up is gated by WLEN.

## Figures (all from the schematic, `cells/rk_rowdec.spice`, by `scripts/spsim`)

Timing deck `benches/blocks/rowdec_timing.sp`. It steps the address 0, 5, 10, 15, 3, 12, 6, 9, 0
with one 2.5 ns WLEN pulse each, 30 fF on every WL and 10 fF on RWL. Inputs come through
sg13g2_buf_1 on a separate bench supply. Each figure is the worst over the 9 steps. Rise is WLEN 50% to
WL 50% of VPP. Fall is WLEN 50% to WL below 0.1 V. Skew is the magnitude of RWL minus WL at
50% of VPP.

| Corner (process, VDD, temp) | t_rise_ns (max 0.9) | t_fall_ns (max 0.6) | rwl_skew_ps rise (max 60) | rwl_fall_skew_ps | wrong_wl |
|---|---|---|---|---|---|
| tt 0.80 V 27 C | 0.536 | 0.436 | 30 | 4 | 0 |
| ss 0.75 V 0 C | 0.859 | 0.557 | 35 | 4 | 0 |
| sf 0.75 V 0 C | 0.610 | 0.417 | 28 | 2 | 0 |
| ff 0.85 V 85 C | 0.384 | 0.377 | 41 | 9 | 0 |
| fs 0.85 V 85 C | 0.500 | 0.487 | 47 | 18 | 0 |
| ss 0.70 V 0 C (stretch) | 1.179 | 0.570 | 89 | 5 | 0 |
| ss 0.75 V 85 C (extra) | 0.774 | 0.578 | 19 | 11 | 0 |
| sf 0.70 V 0 C (extra) | 0.749 | 0.404 | 81 | 1 | 0 |

Every row also printed `failed_measures = 0`. Signed RWL minus WL at 50% of the rise, per step: ss
+0 to +35 ps, sf +13 to +29, tt -12 to -30, ff -27 to -42, fs -28 to -48. The replica is a little
late when slow and a little early when fast.

Hold deck `benches/blocks/rowdec_hold.sp`, ff, 0.85 V, 85 C, WLEN low. Addresses 0, 15 and 6 are each
held 3 us. Each supply's current is averaged over the last 1 us of each hold (from the transient,
not from .op), and the bench buffers are on their own supply.

| Figure | Value | Limit |
|---|---|---|
| ivpp_na | 35.9 nA | 50 nA |
| ivdd_na | 5.84 nA | 10 nA |

An operating-point breakdown taken while designing (not a figure) showed that, before the header,
the 17 stacked driver pull-ups took 25 nA of VPP, about 1.5 nA each. The stack's middle node
sits only 40 mV below VPP on this kit, so two pMOS in series cut leakage only about 2.5x.

## Margins and what is thin
- The rise at ss, 0.75 V, 0 C is 0.859 ns against 0.9 ns (5%). The fall at ss, 0.75 V, 85 C is
  0.578 ns against 0.6 ns (4%). Both are measured with the weak kit buf_1 on WLEN.
- RWL tracking: worst 47 ps (fs) at the five corners; 89 ps at the 0.70 V stretch point.
- Leakage leaves 14 nA on VPP and 4 nA on VDD.

## Failures
- First structure (NAND3 + inverter at VDD, cross-coupled current-limited shifter, stacked driver
  pull-ups): rise 1.84 ns and fall 1.66 ns at ss, 0.75 V, 0 C. Cause: two VDD stages at 0.75 V
  (FO4 190 ps), slow PA/PAB edges, and a stacked inverter pull-up at VDD. VPP was 52 nA and VDD
  10.8 nA in hold. Fix: the split-input shifter, with WLEN gating at the shifter and a static
  predecode.
- An internal WLEN buffer (inverter pair) was tried: the stacked pMOS needed on its output for
  hold leakage made it slower than driving the feet from the pin (rise 1.96 ns).
- Driving the WLEN-gated devices of all nine shifters straight from the pin made the buf_1 edge
  0.8 ns long (10-90%). Fix: one shared foot for each group.
- The header gate on the replica shifter's own node made RWL fall 170 ps late. Fix: a separate
  small shifter for the header gate.
- The replica was 140 to 260 ps early (RWL load 10 fF against 30 fF, a replica foot carrying only
  one line, the NAND2's tied input on the bottom device). Fix: the driver scaled to 0.7 um, the
  tied input moved to the top device, and the trimmed load on HR.
- A bench bug: in a `.control` block, `>` inside `let` is taken as output redirection. The benches
  use `gt`/`lt` instead.

## Not done
- No run with real cells (rk_cell5t) as the WL load. Loads are 30 fF and 10 fF capacitors.
- No mismatch runs. The shifter's ratio margin at sf, 0.70 V has only been checked to work, not
  measured as a margin.
- Address set-up to WLEN below 1 ns was not measured. The static NOR2 predecode has long, stacked
  pull-ups, so rk_ctrl must settle AL well before WLEN rises.
- No layout.

## Notes moved from the netlist

These stood in the header that cells/gen/gen_rowdec.py wrote into `cells/rk_rowdec.spice`; the
netlist keeps a three-line summary and a one-line reason per device.

- Ports: `AL0 AL1 AL2 AL3 WLEN WL0..WL15 RWL VDD VPP VSS`. AL0..AL3: latched row address, 0..VDD
  (AL0 the LSB); must be settled before WLEN rises (the static predecode; 1 ns of set-up is what the
  benches check). WLEN: word-line enable, 0..VDD, from rk_ctrl: it alone starts and ends the word
  line. WLi: 0 -> VPP while WLEN = 1 and AL = i; every WL at VSS while WLEN = 0. RWL: replica word
  line for rk_replica, follows WLEN through a copy of a row's path.
- Timing path (rise and fall both start at the WLEN pin, no VDD gate in between): WLEN -> group foot
  (nMOS, VDD gate) -> split-input level shifter pulls its complement node HBxk to VSS -> shifter
  output inverter (VPP) raises Hxk -> NAND2 (VPP) of one A line and one B line -> WL driver (VPP). On
  WLEN's fall the WLEN-gated pMOS of the shifter pulls HBxk back to VPP at full gate drive, and the
  same VPP stages take WL down.
- Predecode: AL[1:0] -> DA0..3 and AL[3:2] -> DB0..3, static NOR2s at VDD (off the timed path). Each
  of the 8 predecoded lines has one level shifter whose input is split: the predecoded line's nMOS in
  series with its group's WLEN foot, so the shifter is the WLEN gate as well. All eight shifted lines
  HA0..3, HB0..3 are low in hold; row i = 4*b + a takes NAND2(HAa, HBb). Two VDD gates between WLEN
  and the shifter, as first drawn, cost about 1 ns at ss, 0.75 V, 0 C.
- Level shifter (per line): the complement node HBxk is pulled down by the two-device split input and
  pulled up by one small pMOS whose gate is WLEN. With WLEN up that pMOS sees only VDD - VPP
  (-0.35..-0.5 V), so the VDD-driven split input wins even at sf, 0 C, VDD 0.70 V; with WLEN down it
  sees the full VPP. No cross-coupled pair, so no contention with a full-drive pMOS; a static current
  flows only in the one selected shifter per group while WLEN is up.
- Replica: a tenth shifter (address input tied to VDD, on its own foot), the same NAND2 with its top
  input tied to VPP, and the row driver scaled to RWL's 10 fF (0.7 of 2.0 um); its output carries
  three NAND2 gate loads. Those two trims keep RWL within 50 ps of a WL from ss to fs.
- Hold (WLEN = 0): every shifted line, NAND2 input and WL low. Devices off in hold with a rail across
  them are stacked: the split inputs (address device on the off foot), the shifter output pull-up
  (two pMOS in series), the NAND2 nMOS (both off), and the 17 WL driver pull-ups, which all hang from
  one header pMOS (XHDR, rail VPW) switched by a small shifter (gate node HG) that shares the
  replica's foot: in hold VPW sags until the header alone sets the leakage of all 17 pull-ups. pMOS
  that are off in hold at VDD use L = 0.20 um; nMOS stay at L = 0.13 um except the split-input
  address devices (L = 0.25 um: 50% more current at a 0.75 V gate, and never alone across a rail).
- Every nMOS bulk on VSS, every pMOS bulk on its own source rail (VDD or VPP; the drivers' pMOS bulk
  on VPP, their source on VPW).
- Loads: the WL wire and the 16 access gates (about 30 fF) and RWL's load belong to the levels above.
