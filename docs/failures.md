# Design failures: cause and fix

Each entry is a failure met while building the first cut, with its cause and what was done. Block
notes (docs/blocks/) hold the details; figures are from the schematic unless marked.

## Cell (rk_cell5t)
1. **Write of 1 failed at every corner but ff/fs with the first sizes** (Ma 0.3-0.6 um wide). Cause:
   I2 trips in weak inversion near VSL + VDD/2 and Md's gate sits at VDH, so Ma must out-drive Md
   with little headroom. Fix: Ma 1.0/0.35 and Mdb at L = 0.18 um (lower threshold). Still open at ss
   and sf 0.75 V 0 C (docs/attempts/write_t90.md).
2. **A wide Ma disturbed reads of 0.** Ma 1.5-2 um kicked N1 of a stored 0 to 0.48-0.58 V when the
   word line rose (gate charge through Ma), within 50 mV of I2's trip at ff. Fix: Ma back to 1.0 um
   and the word-line rise of the real driver (about 200 ps); margin about 100 mV before mismatch.
3. **Leakage with a low-threshold I2.** Mdb at L = 0.25 um leaked 1.2 nA in a stored 0 at ff 85 C.
   Fix: L = 0.18 um in two 0.15 um fingers (1.07 nA), the trade taken for a 1.7 ns write at tt.

## Periphery
4. **Row decoder 2x too slow as first planned** (NAND3 + inverter at VDD, cross-coupled shifter,
   stacked pull-ups: 1.84 ns at ss). Fix: static predecode, WLEN gating at the shifters' feet, a
   split-input shifter, one shared header for the drivers (0.86 ns at ss). docs/blocks/rk_rowdec.md.
5. **Write driver could not reach VDD at ss** (three pMOS in series) and left a line at 0.23 V
   (a slow NOR/AOI chain made X late). Fix: one device from each line to its rail, XOR from the
   complements. Its hold current rose to about 9 nA per column (open). docs/blocks/column.md.
6. **Output stage too slow, then too leaky.** Three-high clocked inverters gave 2.8 ns at ss; the
   set/reset stacks fixed speed (0.61/0.70 ns at ss) at 4.7-4.9 nA of hold current (open).
7. **Controller too slow** (about 40 minimum stages in series: CLK to WLEN 2.0 ns at tt, 5.0 ns at
   ss; an ss access overruns the 10 ns cycle). Open. docs/blocks/rk_ctrl.md.
8. **WEN never reached 50% with 16 write drivers** (260 fF of gate on a 0.9 um driver). Fix: WEN
   driver 4.8 um pMOS / 2.4 um nMOS with a 1.2/0.6 um predriver.
9. **Flip-flop leakage** (clocked-inverter latches, 1.3-2.0 nA). Fix: transmission-gate latches
   (1.08-1.39 nA). docs/blocks/rk_dff.md.

## Benches and simulation
10. **A deck started from a DC operating point at full supply** although its supplies ramp from 0:
    ngspice takes a source's DC value for the operating point, so the ramp became a step from the DC
    value down to 0 at t = 0 (timestep too small at 0.8 ns). Fix: supplies written as PWL alone; the
    disturb deck sets their DC value with `alter` only for its DC sweep.
11. **Whole-macro transient stopped ('timestep too small', node vdd) at 31-312 ns** with a 200 ps
    step limit, under gear and trapezoidal integration alike, with or without KLU, tighter reltol,
    itl4 = 100, rshunt, or a softer supply network; with trapezoidal integration the input sources'
    currents alternated in sign from step to step (numerical ringing) before the collapse. Fix: a 50 ps
    step limit (gear, reltol 1e-3, KLU), which ran the whole function bench at tt to the end in two
    tests and in CI. The hold deck, with a 1 ns step limit to reach 3 us, still stops at power-up
    (open).
12. **A transient that stopped early still printed `errors = 0`** (the read checks found nothing
    to count). Fix: every macro deck ends with an error exit when the transient did not reach its
    stop time.
13. **Measures across plots**: vectors of a transient are not visible after a DC analysis in the
    same control block (the disturb deck's margins were empty). Fix: values carried as variables.
14. **Two word lines in the first read after a write to the other half** (function at tt: word 0 read
    back as the inverse of word 8). Cause: the shared A3 line carried about 10 fF a column of the
    write driver's branch devices and settled 2 ns after CLK, so the decoder's predecode still held
    the old half when WLEN rose, and the reference line was read through a second cell. Fix: a
    local A3 buffer in rk_wdrv and rk_dout (the line now sees an estimated 1.5 fF a column) and a larger A3
    driver in rk_ctrl; function_tt then read 0 bits wrong.
