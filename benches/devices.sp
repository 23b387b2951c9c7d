Device survey: Vth, Ion and Ioff of sg13_lv_nmos and sg13_lv_pmos against L and W, with body effect
* Run: scripts/spsim benches/devices.sp tt|ss|ff  (27 C, 0 C, 85 C at their corner supplies);
* scripts/devices_table.py turns the three logs into doc/devices.md's tables.
* Vth: constant current 100 nA * W/L at |Vds| = 50 mV. Ion: |Vgs| = |Vds| = 0.8 V.
* Ioff: Vgs = 0, |Vds| = 0.8 V. Body effect: Vth again with the source 0.2 V and 0.6 V from the
* bulk (nMOS source above VSS; pMOS source below its well at 1.2 V). Ideal sources: a test bench.
.param ww=0.3u ll=0.13u vsb=0 vds=0.05
VDN dn 0 {vds+vsb}
VGN gn 0 0
VSN sn 0 {vsb}
XMN dn gn sn 0 sg13_lv_nmos w={ww} l={ll}
* the pMOS gate mirrors the nMOS gate: Vsg(p) = Vgs(n) + vsb - vsb
EGP gp 0 vol='1.2 - v(gn)'
VDP dp 0 {1.2-vds-vsb}
VSP sp 0 {1.2-vsb}
XMP dp gp sp pw sg13_lv_pmos w={ww} l={ll}
VPW pw 0 1.2
.control
foreach w 0.15e-6 0.3e-6 1e-6
  foreach l 0.13e-6 0.18e-6 0.25e-6 0.35e-6 0.5e-6 0.75e-6 1e-6
    foreach b 0 0.2 0.6
      alterparam ww=$w
      alterparam ll=$l
      alterparam vsb=$b
      alterparam vds=0.05
      reset
      dc vgn 0 1.8 0.002
      let ic = 1e-7*$w/$l
      let idn = abs(i(vdn))
      let idp = abs(i(vdp))
      meas dc vgn_at when idn=$&ic
      meas dc vgp_at when idp=$&ic
      let vtn = vgn_at - $b
      let vtp = vgp_at - $b
      echo "survey w=$w l=$l vsb=$b vtn=$&vtn vtp=$&vtp"
    end
    alterparam vsb=0
    alterparam vds=0.8
    reset
    dc vgn 0 0.8 0.8
    let ionn = abs(i(vdn)[1])
    let ioffn = abs(i(vdn)[0])
    let ionp = abs(i(vdp)[1])
    let ioffp = abs(i(vdp)[0])
    echo "survey w=$w l=$l ion_n=$&ionn ioff_n=$&ioffn ion_p=$&ionp ioff_p=$&ioffp"
  end
end
.endc
.end
