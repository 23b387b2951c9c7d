# Device survey (sg13_lv_nmos, sg13_lv_pmos)

Deck: `benches/devices.sp`; run at three corners with `scripts/spsim benches/devices.sp tt|ss|ff`
(tt 0.80 V 27 C, ss 0.75 V 0 C, ff 0.85 V 85 C); tables in `doc/devices_data.md`, generated from
the three run logs by `scripts/devices_table.py`. All figures are from the kit's device models
(schematic, no layout).

Definitions: Vth by constant current (100 nA x W/L at |Vds| = 50 mV); Ion at |Vgs| = |Vds| = 0.8 V;
Ioff at Vgs = 0, |Vds| = 0.8 V; body effect as Vth with the source 0.2 V and 0.6 V from the bulk.

## What the models show

- **The nMOS threshold falls as the channel lengthens** (halo implants, a reverse short-channel
  effect): at W = 0.3 um, Vth is 0.46 V at L = 0.13 um and 0.22 V at L = 1 um (tt); 0.55 / 0.30 V at
  ss 0 C; 0.35 / 0.10 V at ff 85 C. So **a longer nMOS leaks more, not less**: Ioff at ff 85 C rises
  from 1.3 nA/um (L = 0.13 um) to 15.8 nA/um (L = 1 um). The specification's expectation that
  longer channels lower the inverters' leakage does not hold for this kit's nMOS.
- **The pMOS threshold falls too, but its leakage still drops with length**: at W = 0.15 um, ff 85 C,
  Ioff goes from 3.2 nA/um (L = 0.13 um) to 0.36 nA/um (L = 1 um), since its threshold moves less
  (0.29 to 0.25 V) than the W/L and DIBL gain.
- **Narrow nMOS (0.15 um) have the lower threshold** at L = 0.13 um (0.42 V against 0.46 V at 0.3 um,
  tt) and carry almost as much current as a 0.3 um device.
- Body effect: 0.2 V of source-bulk bias raises the nMOS Vth by 25-30 mV, 0.6 V by 70-80 mV.
- Leakage spans four decades across corners: an nMOS 0.15/0.13 leaks 0.12 pA/um at ss 0 C and
  2.8 nA/um at ff 85 C.

## Choices taken from it

- **Cell inverters** (rk_cell5t): nMOS at L = 0.13-0.18 um (least leakage; Md minimum 0.15/0.13);
  pMOS long (Ml 0.4/0.35, Mlb 0.15/1.0) since a longer pMOS leaks less. Mdb at L = 0.18 um, two
  0.15 um fingers: its lower threshold speeds the write of a 1, for about 1 nA of leakage in a
  stored 0 at ff 85 C (doc/cell.md).
- **Ma** (access): L = 0.35 um for a threshold about 0.1 V below L = 0.13 um's under 0.6 V of
  source-bulk bias (write-1 headroom, DR2); its leakage is harmless because its gate-source bias is
  negative in hold. Longer (1 um) gave no more write headroom at equal W/L (doc/cell.md).
- **Level shifters and word-line drivers**: nMOS at L = 0.13 um; pMOS at or above 0.13 um with stacks
  where off in hold (doc/blocks/rk_rowdec.md).
