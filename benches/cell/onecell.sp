One-cell bench: write 1, write 0, read 1 and read 0 of rk_cell5t's topology with its sizes as parameters
* Used to size the cell (doc/cell.md, doc/attempts/write_t90.md). Not a sign-off bench: the word
* line is an ideal 200 ps ramp to VPP, a written line is driven through 1.5 kohm (the write driver's
* switch), each bit line is 12 fF. Each cell starts from .ic (uic), which is this bench's point.
* Run: scripts/spsim benches/cell/onecell.sp CORNER; other sizes: edit the .param line below.
* Prints: t90 of a written 1 and 0 (from t = 0; the word line rises at 1.0-1.2 ns), N1 and N2 near
* the end of the write pulse, N1's dip in a read 1 and bump in a read 0, and the bit lines 1 ns and
* 1.5 ns after the word line.
.param wa=1.2u la=0.35u wd=0.15u ld=0.13u wl=0.4u lL=0.35u wlb=0.15u llb=1u wdb=0.3u ldb=0.18u ngdb=2
.subckt xcell BL WL VDH VSL VSS
XMl n1 n2 VDH VDH sg13_lv_pmos w={wl} l={lL}
XMd n1 n2 VSL VSS sg13_lv_nmos w={wd} l={ld}
XMlb n2 n1 VDH VDH sg13_lv_pmos w={wlb} l={llb}
XMdb n2 n1 VSL VSS sg13_lv_nmos w={wdb} l={ldb} ng={ngdb}
XMa n1 WL BL VSS sg13_lv_nmos w={wa} l={la}
.ends
VDH vdh 0 {vdd+dvdh}
VSL vsl 0 {vsl}
VWL wl 0 pwl(0 0 1n 0 1.2n {vpp} 4n {vpp} 4.1n 0)
* write 1 (cell starts at 0), through 1.5 kohm from VDD
VBLW blwd 0 {vdd}
RBW blwd blw 1.5k
CBW blw 0 12f
XW blw wl vdh vsl 0 xcell
* write 0 (cell starts at 1), through 1.5 kohm from 0 V
VBL0 blw0d 0 0
RBW0 blw0d blw0 1.5k
CBW0 blw0 0 12f
XW0 blw0 wl vdh vsl 0 xcell
* read 1 and read 0 from a floating 12 fF line precharged to VDD/2
CB1 bl1 0 12f
XR1 bl1 wl vdh vsl 0 xcell
CB0 bl0 0 12f
XR0 bl0 wl vdh vsl 0 xcell
.ic v(xw.n1)={vsl} v(xw.n2)={vdd+dvdh} v(xr1.n1)={vdd+dvdh} v(xr1.n2)={vsl} v(xr0.n1)={vsl} v(xr0.n2)={vdd+dvdh} v(bl1)={vdd/2} v(bl0)={vdd/2} v(blw)={vdd} v(xw0.n1)={vdd+dvdh} v(xw0.n2)={vsl} v(blw0)=0
.tran 5p 5n uic
.control
run
let vdhv = v(vdh)[0]
let t90 = 0.2 + 0.9*(vdhv-0.2)
let t10 = 0.2 + 0.1*(vdhv-0.2)
meas tran tw1 when v(xw.n1)=$&t90 rise=1
meas tran tw0 when v(xw0.n1)=$&t10 fall=1
meas tran n1w find v(xw.n1) at=3.9n
meas tran n2w find v(xw.n2) at=3.9n
meas tran blw find v(blw) at=3.9n
meas tran r1min min v(xr1.n1) from=1n to=4.2n
meas tran r0max max v(xr0.n1) from=1n to=4.2n
meas tran bl1at2 find v(bl1) at=2.1n
meas tran bl0at2 find v(bl0) at=2.1n
meas tran bl1at25 find v(bl1) at=2.6n
meas tran bl0at25 find v(bl0) at=2.6n
.endc
.end
