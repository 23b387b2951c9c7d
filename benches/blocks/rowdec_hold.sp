rk_rowdec hold leakage: VPP and VDD currents with WLEN low, from a settled transient
* Hold (clock stopped): WLEN=0, the latched address held. The block's supplies VDD and VPP are
* its own sources; the input buffers run from a separate bench supply, so their leakage is not
* counted. Three addresses are held in turn (0, 15, then 6); the off-device pattern in the
* predecoder depends on the address. Each is held 3 us so the stack nodes (fF charged by nA)
* settle; each supply's current is averaged over the last 1 us of each hold. The figures are the
* worst of the three. Run at ff, VDD 0.85 V, 85 C.
.option method=gear reltol=1e-4

VVDD VDD 0 PWL(0 0 10n {vdd})
VVPP VPP 0 PWL(0 0 10n {vpp})
VBEN VB  0 PWL(0 0 10n {vdd})

* address 0 from 0, 15 from 3 us, 6 (0110) from 6 us; WLEN held low (50 ps edges)
VA0 SA0 0 PWL(0 0 3u 0 3.00005u {vdd} 6u {vdd} 6.00005u 0)
VA1 SA1 0 PWL(0 0 3u 0 3.00005u {vdd})
VA2 SA2 0 PWL(0 0 3u 0 3.00005u {vdd})
VA3 SA3 0 PWL(0 0 3u 0 3.00005u {vdd} 6u {vdd} 6.00005u 0)
VWE SWE 0 0
XBA0 AL0 SA0 VB 0 sg13g2_buf_1
XBA1 AL1 SA1 VB 0 sg13g2_buf_1
XBA2 AL2 SA2 VB 0 sg13g2_buf_1
XBA3 AL3 SA3 VB 0 sg13g2_buf_1
XBWE WLEN SWE VB 0 sg13g2_buf_1

XDUT AL0 AL1 AL2 AL3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD VPP 0 rk_rowdec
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
save i(vvdd) i(vvpp) v(wl0) v(rwl)
tran 1n 9u 0 5n
let ia = 0
let ib = 0
let ic = 0
let ja = 0
let jb = 0
let jc = 0
meas tran ia avg i(vvpp) from=2u to=3u
meas tran ib avg i(vvpp) from=5u to=6u
meas tran ic avg i(vvpp) from=8u to=9u
meas tran ja avg i(vvdd) from=2u to=3u
meas tran jb avg i(vvdd) from=5u to=6u
meas tran jc avg i(vvdd) from=8u to=9u
* supplies deliver current: the source current is negative
let ivpp_a_na = -ia*1e9
let ivpp_b_na = -ib*1e9
let ivpp_c_na = -ic*1e9
let ivdd_a_na = -ja*1e9
let ivdd_b_na = -jb*1e9
let ivdd_c_na = -jc*1e9
let ivpp_na = max(ivpp_a_na, max(ivpp_b_na, ivpp_c_na))
let ivdd_na = max(ivdd_a_na, max(ivdd_b_na, ivdd_c_na))
echo "ivpp_addr0_na = $&ivpp_a_na"
echo "ivpp_addr15_na = $&ivpp_b_na"
echo "ivpp_addr6_na = $&ivpp_c_na"
echo "ivdd_addr0_na = $&ivdd_a_na"
echo "ivdd_addr15_na = $&ivdd_b_na"
echo "ivdd_addr6_na = $&ivdd_c_na"
echo "ivpp_na = $&ivpp_na"
echo "ivdd_na = $&ivdd_na"
.endc
.end
