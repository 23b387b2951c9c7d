rk_ctrl cycle bench: write, read, write (other half), no-op, driving the real rk_rowdec and rk_replica
* Supplies ramp from 0 in 0.3 ns (defined power-up); CLK stays low 1.2 ns (at ss, 0 C the nodes left
* at mid-level by the ramp need about 1 ns), then a CLK pulse at 1.25-2.0 ns with ME=0 sets the
* controller idle (a 0.3 ns pulse right after the ramp arrived as a runt at ss); ME rises at 1.7 ns
* (while CLK is high: the ME latch is closed; at ss, 0 C ME passes to EN about 2.5 ns after CLK's fall).
* CLK rises at 5 ns (write A=5, top half), 15 ns (read A=10, bottom), 25 ns (write A=12, bottom),
* 35 ns (ME=0: no operation); high 5 ns, 10 ns apart (100 MHz). Inputs come from PWL sources through kit buffers
* on the bench supply VB and change right after CLK falls (10.5, 20.5, 30.5 ns) (the latches
* must stay closed while an access still runs). SE is the real replica's, on the real decoder's RWL;
* RWL also goes to the controller (its write timer).
* Loads (16 columns, estimated from the cells' gates plus 9.6 fF of Metal3 each):
*  PRE 30 fF (3 x 0.3 um preq gates a column), ISO 40 fF (2 x 0.3 um isolation gates and their
*  overlap to the bit lines), SAE 55 fF (rk_sad input 2.2 um of gate a column), WEN 260 fF (rk_wdrv,
*  16 fF a column), OLE 100 fF (16 rk_dout and 48 um of wire, as in the macro), AL3 60 fF on top of
*  the decoder's own gates (rk_wdrv and rk_dout A3 inverters), LCKN: one real rk_dlat plus 20 fF for
*  the other 15, WL 30 fF each, RWL 10 fF. WAT and WAB each drive a real rk_railsw (about 40 fF of
*  gate) with 0.4 pF on each of its rails VDHX and VSLX (128 cells, n-well, wire), plus 10 fF of wire.
.option method=gear reltol=1e-3 klu
VDDC vddc 0 PWL(0 0 0.3n {vdd})
VPPC vppc 0 PWL(0 0 0.3n {vpp})
VDHC vdhc 0 PWL(0 0 0.3n {vdd+dvdh})
VSLC vslc 0 PWL(0 0 0.3n {vsl})
VB vb 0 PWL(0 0 0.3n {vdd})
VCLK clk_s 0 PWL(0 0 1.2n 0 1.25n {vdd} 2.0n {vdd} 2.05n 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0 25n 0 25.05n {vdd} 30n {vdd} 30.05n 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0)
XBCLK clk_i clk_s vb 0 sg13g2_buf_1
VME me_s 0 PWL(0 0 1.7n 0 1.75n {vdd} 30.5n {vdd} 30.55n 0)
XBME me_i me_s vb 0 sg13g2_buf_1
VWE we_s 0 PWL(0 {vdd} 10.5n {vdd} 10.55n 0 20.5n 0 20.55n {vdd} 30.5n {vdd} 30.55n 0)
XBWE we_i we_s vb 0 sg13g2_buf_1
VTSE tse_s 0 PWL(0 0 1n 0)
XBTSE tse_i tse_s vb 0 sg13g2_buf_1
* A = 5 (0101), then 10 (1010), then 12 (1100), then 3 (0011)
VA0 a0_s 0 PWL(0 {vdd} 10.5n {vdd} 10.55n 0 20.5n 0 20.55n 0 30.5n 0 30.55n {vdd})
XBA0 a0_i a0_s vb 0 sg13g2_buf_1
VA1 a1_s 0 PWL(0 0 10.5n 0 10.55n {vdd} 20.5n {vdd} 20.55n 0 30.5n 0 30.55n {vdd})
XBA1 a1_i a1_s vb 0 sg13g2_buf_1
VA2 a2_s 0 PWL(0 {vdd} 10.5n {vdd} 10.55n 0 20.5n 0 20.55n {vdd} 30.5n {vdd} 30.55n 0)
XBA2 a2_i a2_s vb 0 sg13g2_buf_1
VA3 a3_s 0 PWL(0 0 10.5n 0 10.55n {vdd} 20.5n {vdd} 20.55n {vdd} 30.5n {vdd} 30.55n 0)
XBA3 a3_i a3_s vb 0 sg13g2_buf_1
VD d_s 0 PWL(0 {vdd} 10.5n {vdd} 10.55n 0 20.5n 0 20.55n {vdd})
XBD d_i d_s vb 0 sg13g2_buf_1
XC clk_i me_i we_i a0_i a1_i a2_i a3_i tse_i se al0 al1 al2 al3 tsel wlen pre iso sae wen ole wat wab lckn he rwl wdt wdb vddc vppc 0 rk_ctrl
* HE drives rk_wdhdr's input (two small gates and a 2 um stack) and a short wire
Che he 0 8f
XDEC al0 al1 al2 al3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vddc vppc 0 rk_rowdec
XREP rwl tsel pre se vddc vdhc vslc vppc 0 rk_replica
XDL d_i lckn dl vddc 0 rk_dlat
CLdl dl 0 10f
CLpre pre 0 30f
CLiso iso 0 40f
CLsae sae 0 55f
CLwen wen 0 260f
CLole ole 0 100f
CLal3 al3 0 60f
CLwat wat 0 10f
CLwab wab 0 10f
* the two write-assist rail switches, each rail with the array half's 0.4 pF
XRSWT wat vdht vslt vddc vdhc vslc vppc 0 rk_railsw
XRSWB wab vdhb vslb vddc vdhc vslc vppc 0 rk_railsw
* each half's write replica on its switched rails (its flip, WDT or WDB, ends WA), and their wires
XWRT wat rwl pre wdt vdht vslt vddc 0 rk_wrep
XWRB wab rwl pre wdb vdhb vslb vddc 0 rk_wrep
CLwdt wdt 0 10f
CLwdb wdb 0 10f
CVDHT vdht 0 0.4p
CVSLT vslt 0 0.4p
CVDHB vdhb 0 0.4p
CVSLB vslb 0 0.4p
CLlck lckn 0 20f
CLse se 0 10f
CLrwl rwl 0 10f
CW0 wl0 0 30f
CW1 wl1 0 30f
CW2 wl2 0 30f
CW3 wl3 0 30f
CW4 wl4 0 30f
CW5 wl5 0 30f
CW6 wl6 0 30f
CW7 wl7 0 30f
CW8 wl8 0 30f
CW9 wl9 0 30f
CW10 wl10 0 30f
CW11 wl11 0 30f
CW12 wl12 0 30f
CW13 wl13 0 30f
CW14 wl14 0 30f
CW15 wl15 0 30f
.save v(rwl) v(vdht) v(vslt) v(vdhb) v(vslb) v(xc.saebh) v(clk_i) v(pre) v(wlen) v(se) v(sae) v(iso) v(wen) v(ole) v(wat) v(wab) v(wl5) v(wl10) v(wl12) v(lckn) v(dl) v(vddc) v(vppc) v(xc.act)
.tran 10p 45n 0 100p
.control
run
let vdf = v(vddc)[length(v(vddc))-1]
let vpf = v(vppc)[length(v(vppc))-1]
let vh = vdf/2
let vph = vpf/2
let v10 = vdf*0.1
let vp10 = vpf*0.1
let wh = vpf/2
* cycle k: CLK crossing at the pin after tk0; every event searched from that crossing
foreach k 1 2 3
  if $k = 1
    let t0 = 4.9n
    let tw = 1
  end
  if $k = 2
    let t0 = 14.9n
    let tw = 0
  end
  if $k = 3
    let t0 = 24.9n
    let tw = 1
  end
  let tclk = 0
  meas tran tclk when v(clk_i)=$&vh rise=1 from=$&t0
  let ta = 0
  meas tran ta when v(pre)=$&vph fall=1 from=$&tclk
  let clk_to_pre_fall_ns = (ta - tclk)*1e9
  print clk_to_pre_fall_ns
  let tb = 0
  meas tran tb when v(wlen)=$&vh rise=1 from=$&tclk
  let clk_to_wlen_ns = (tb - tclk)*1e9
  print clk_to_wlen_ns
  let tp10 = 0
  meas tran tp10 when v(pre)=$&vp10 fall=1 from=$&tclk
  let tw10 = 0
  meas tran tw10 when v(wlen)=$&v10 rise=1 from=$&tclk
  let pre10_to_wlen10_ns = (tw10 - tp10)*1e9
  print pre10_to_wlen10_ns
  let pre_at_wlen10 = 0
  meas tran pre_at_wlen10 find v(pre) at=$&tw10
  let tpr = 0
  meas tran tpr when v(pre)=$&vph rise=1 from=$&tb
  let cycle_done_ns = (tpr - tclk)*1e9
  print cycle_done_ns
  let trw = 0
  meas tran trw when v(rwl)=$&wh rise=1 from=$&tclk
  let clk_to_rwl_ns = (trw - tclk)*1e9
  print clk_to_rwl_ns
  let wlen_to_rwl_ns = (trw - tb)*1e9
  print wlen_to_rwl_ns
  let trw10 = 0
  meas tran trw10 when v(rwl)=$&vp10 rise=1 from=$&tclk
  let pre_at_rwl10 = 0
  meas tran pre_at_rwl10 find v(pre) at=$&trw10
  let tse = 0
  meas tran tse when v(se)=$&vh rise=1 from=$&tclk
  let clk_to_se_ns = (tse - tclk)*1e9
  print clk_to_se_ns
  if tw = 1
    let twlf = 0
    meas tran twlf when v(wlen)=$&vh fall=1 from=$&tb
    let wlen_pulse_write_ns = (twlf - tb)*1e9
    print wlen_pulse_write_ns
    let tws = 0
    meas tran tws when v(wen)=$&vh rise=1 from=$&tclk
    let clk_to_wen_ns = (tws - tclk)*1e9
    print clk_to_wen_ns
    let twe = 0
    meas tran twe when v(wen)=$&vh fall=1 from=$&tws
    let wen_fall_after_wlen_fall_ns = (twe - twlf)*1e9
    print wen_fall_after_wlen_fall_ns
  else
    let tsb = 0
    meas tran tsb when v(xc.saebh)=$&vph fall=1 from=$&tse
    let se_to_saebh_ns = (tsb - tse)*1e9
    print se_to_saebh_ns
    let tsa = 0
    meas tran tsa when v(sae)=$&vph rise=1 from=$&tse
    let se_to_sae_ns = (tsa - tse)*1e9
    print se_to_sae_ns
    let tis = 0
    meas tran tis when v(iso)=$&vph fall=1 from=$&tclk
    let se_to_iso_fall_ns = (tis - tse)*1e9
    print se_to_iso_fall_ns
    let tol = 0
    meas tran tol when v(ole)=$&vh rise=1 from=$&tse
    let sae_to_ole_ns = (tol - tsa)*1e9
    print sae_to_ole_ns
    let tof = 0
    meas tran tof when v(ole)=$&vh fall=1 from=$&tol
    let ole_width_ns = (tof - tol)*1e9
    print ole_width_ns
    let tsf = 0
    meas tran tsf when v(sae)=$&vph fall=1 from=$&tsa
    let ole_fall_to_sae_fall_ns = (tsf - tof)*1e9
    print ole_fall_to_sae_fall_ns
  end
end
* word lines of the three accesses (VPP level)
meas tran w5r when v(wl5)=$&wh rise=1 from=5n
meas tran w5f when v(wl5)=$&wh fall=1 from=5n
let clk_to_wl_write_ns = (w5r - 5.05n)*1e9
let wl_pulse_write_ns = (w5f - w5r)*1e9
print wl_pulse_write_ns
meas tran w10r when v(wl10)=$&wh rise=1 from=15n
meas tran w10f when v(wl10)=$&wh fall=1 from=15n
let wl_pulse_read_ns = (w10f - w10r)*1e9
print wl_pulse_read_ns
meas tran w12r when v(wl12)=$&wh rise=1 from=25n
meas tran w12f when v(wl12)=$&wh fall=1 from=25n
let wl_pulse_write2_ns = (w12f - w12r)*1e9
print wl_pulse_write2_ns
meas tran c1 when v(clk_i)=$&vh rise=1 from=4.9n
meas tran c2 when v(clk_i)=$&vh rise=1 from=14.9n
meas tran c3 when v(clk_i)=$&vh rise=1 from=24.9n
let clk_to_wl_w_ns = (w5r - c1)*1e9
let clk_to_wl_r_ns = (w10r - c2)*1e9
print clk_to_wl_w_ns clk_to_wl_r_ns
* write assist: WAT in the first write (top), WAB in the second (bottom)
meas tran watr when v(wat)=$&vh rise=1 from=5n
meas tran watf when v(wat)=$&vh fall=1 from=5n
let wat_rise_after_wl_ns = (watr - w5r)*1e9
let wat_fall_after_wl_ns = (watf - w5r)*1e9
print wat_rise_after_wl_ns wat_fall_after_wl_ns
* the top half's VSLX rail (VSL 0.2 V in hold, VSS while shifted): 50% of its move
meas tran vsltf when v(vslt)=0.1 fall=1 from=5n
meas tran vsltr when v(vslt)=0.1 rise=1 from=vsltf
let rail_shift_after_wl_ns = (vsltf - w5r)*1e9
let rail_return_before_wlfall_ns = (w5f - vsltr)*1e9
print rail_shift_after_wl_ns rail_return_before_wlfall_ns
meas tran wabr when v(wab)=$&vh rise=1 from=25n
meas tran wabf when v(wab)=$&vh fall=1 from=25n
let wab_fall_after_wl_ns = (wabf - w12r)*1e9
let wab_rise_after_wl_ns = (wabr - w12r)*1e9
print wab_rise_after_wl_ns
print wab_fall_after_wl_ns
meas tran wat_max_elsewhere max v(wat) from=14n to=45n
meas tran ole_max_read max v(ole) from=15n to=25n
meas tran wat_max_cyc1 max v(wat) from=5n to=14n
meas tran wab_max_cyc3 max v(wab) from=25n to=34n
meas tran wab_max_elsewhere max v(wab) from=2.5n to=24n
* no-op cycle (ME=0 at 35 ns): nothing moves
meas tran noop_wlen_max max v(wlen) from=35n to=45n
meas tran noop_pre_min min v(pre) from=35n to=45n
meas tran noop_sae_max max v(sae) from=35n to=45n
meas tran noop_wen_max max v(wen) from=35n to=45n
meas tran noop_ole_max max v(ole) from=35n to=45n
* the column data latch: D changes at 10.5 ns (after CLK falls); it must hold while LCKN is low (closed)
meas tran dl_at_8n find v(dl) at=8n
meas tran dl_at_14n find v(dl) at=14n
meas tran dl_at_24n find v(dl) at=24n
* D (1 since 20.5 ns) must have passed the column latch by the third edge (set-up after the read's end)
meas tran dl_at_clk3 find v(dl) when v(clk_i)=$&vh rise=1 from=24.9n
.endc
.end
