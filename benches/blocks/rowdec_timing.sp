rk_rowdec timing: WLEN to WL rise and fall, RWL skew, one word line per access
* Steps the latched address through 0, 5, 10, 15, 3, 12, 6, 9, 0 (every predecoded line of both
* groups at least twice), one WLEN pulse of 2.5 ns per 5 ns step, address changed 1 ns before WLEN
* rises. Inputs come from PWL sources (50 ps edges) through kit buffers on their own bench supply;
* each WL is loaded with 30 fF (16 access gates plus Metal1), RWL with 10 fF.
* Delays: from WLEN at the block pin (50% of VDD) to the selected WL at 50% of VPP (rise) and
* to 0.1 V (fall); rwl_skew_ps = RWL 50% rise minus WL 50% rise (worst magnitude over the steps).
* wrong_wl counts, over all steps, word lines that went above 10% of VPP when not selected, and
* selected ones that did not reach 90% of VPP or did not return below 0.1 V before the next step.
.option method=gear reltol=1e-4
.param tedge=50p

* supplies: the block's own (measured) and the bench's (drivers)
VVDD VDD 0 PWL(0 0 0.5n 0 2.5n {vdd})
VVPP VPP 0 PWL(0 0 0.5n 0 2.5n {vpp})
VBEN VB  0 PWL(0 0 0.5n 0 2.5n {vdd})

* stimulus through kit buffers on the bench supply
VA0 SA0 0 PWL(0n 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0 25n 0 25.05n {vdd} 35n {vdd} 35.05n 0 45n 0 45.05n {vdd} 50n {vdd} 50.05n 0)
XBA0 AL0 SA0 VB 0 sg13g2_buf_1
VA1 SA1 0 PWL(0n 0 20n 0 20.05n {vdd} 35n {vdd} 35.05n 0 40n 0 40.05n {vdd} 45n {vdd} 45.05n 0)
XBA1 AL1 SA1 VB 0 sg13g2_buf_1
VA2 SA2 0 PWL(0n 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0 25n 0 25.05n {vdd} 30n {vdd} 30.05n 0 35n 0 35.05n {vdd} 45n {vdd} 45.05n 0)
XBA2 AL2 SA2 VB 0 sg13g2_buf_1
VA3 SA3 0 PWL(0n 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0 45n 0 45.05n {vdd} 50n {vdd} 50.05n 0)
XBA3 AL3 SA3 VB 0 sg13g2_buf_1
VWE SWE 0 PWL(0n 0 11n 0 11.05n {vdd} 13.5n {vdd} 13.55n 0 16n 0 16.05n {vdd} 18.5n {vdd} 18.55n 0 21n 0 21.05n {vdd} 23.5n {vdd} 23.55n 0 26n 0 26.05n {vdd} 28.5n {vdd} 28.55n 0 31n 0 31.05n {vdd} 33.5n {vdd} 33.55n 0 36n 0 36.05n {vdd} 38.5n {vdd} 38.55n 0 41n 0 41.05n {vdd} 43.5n {vdd} 43.55n 0 46n 0 46.05n {vdd} 48.5n {vdd} 48.55n 0 51n 0 51.05n {vdd} 53.5n {vdd} 53.55n 0)
XBWE WLEN SWE VB 0 sg13g2_buf_1

* the block
XDUT AL0 AL1 AL2 AL3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD VPP 0 rk_rowdec
* loads: 30 fF per word line, 10 fF on the replica word line
CWL0 WL0 0 30f
CWL1 WL1 0 30f
CWL2 WL2 0 30f
CWL3 WL3 0 30f
CWL4 WL4 0 30f
CWL5 WL5 0 30f
CWL6 WL6 0 30f
CWL7 WL7 0 30f
CWL8 WL8 0 30f
CWL9 WL9 0 30f
CWL10 WL10 0 30f
CWL11 WL11 0 30f
CWL12 WL12 0 30f
CWL13 WL13 0 30f
CWL14 WL14 0 30f
CWL15 WL15 0 30f
CRWL RWL 0 10f

.control
save v(wlen) v(rwl) v(vdd) v(vpp) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
tran 2p 55n
let vh = vecmax(v(vdd))/2
let vph = vecmax(v(vpp))/2
let vhi = 0.9*vecmax(v(vpp))
let vlo10 = 0.1*vecmax(v(vpp))
let vend = 0.1
compose seq values 0 5 10 15 3 12 6 9 0
let nc = length(seq)
let trmax = 0
let tfmax = 0
let skmax = 0
let skfmax = 0
let wrong = 0
let nfail = 0
let c = 0
while c lt nc
  let s = seq[c]
  let t0 = 10e-9 + c*5e-9
  let t1 = t0 + 4.95e-9
  let t2 = t1 - 0.2e-9
  let tw = -1
  let tx = -1
  let ty = -1
  let twf = -1
  let txf = -1
  let tyf = -1
  meas tran tw when v(wlen)=$&vh rise=1 td=$&t0
  meas tran tx when v(wl$&s)=$&vph rise=1 td=$&t0
  meas tran ty when v(rwl)=$&vph rise=1 td=$&t0
  meas tran twf when v(wlen)=$&vh fall=1 td=$&t0
  meas tran txf when v(wl$&s)=$&vend fall=1 td=$&t0
  meas tran tyf when v(rwl)=$&vend fall=1 td=$&t0
  let ok = (tw gt 0) * (tx gt tw) * (twf gt tw) * (txf gt twf)
  if ok gt 0
    let tr = tx - tw
    let tf = txf - twf
    if tr gt trmax
      let trmax = tr
    end
    if tf gt tfmax
      let tfmax = tf
    end
    echo "step $&c address $&s: WLEN->WL rise $&tr s, WLEN->WL below 0.1 V $&tf s"
  else
    let nfail = nfail + 1
    let wrong = wrong + 1
    echo "step $&c address $&s: word line did not rise and fall"
  end
  let okr = ok * (ty gt tw) * (tyf gt twf)
  if okr gt 0
    let sk = abs(ty - tx)
    echo "step $&c: RWL minus WL at 50% rise $&ty $&tx"
    let skf = abs(tyf - txf)
    if sk gt skmax
      let skmax = sk
    end
    if skf gt skfmax
      let skfmax = skf
    end
  else
    let nfail = nfail + 1
  end
  let win = (time ge t0) * (time le t1)
  let wend = (time ge t2) * (time le t1)
  let i = 0
  while i lt 16
    let vmx = vecmax(v(wl$&i) * win)
    let vlast = vecmax(v(wl$&i) * wend)
    if i eq s
      if vmx lt vhi
        let wrong = wrong + 1
      end
      if vlast gt vend
        let wrong = wrong + 1
      end
    else
      if vmx gt vlo10
        let wrong = wrong + 1
        echo "step $&c: unselected WL$&i reached $&vmx V"
      end
    end
    let i = i + 1
  end
  let c = c + 1
end
let t_rise_ns = trmax*1e9
let t_fall_ns = tfmax*1e9
let rwl_skew_ps = skmax*1e12
let rwl_fall_skew_ps = skfmax*1e12
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "rwl_skew_ps = $&rwl_skew_ps"
echo "rwl_fall_skew_ps = $&rwl_fall_skew_ps"
echo "wrong_wl = $&wrong"
echo "failed_measures = $&nfail"
.endc
.end
