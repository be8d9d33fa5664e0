# Pole core

The pole core holds the two parts that set the all-pass section's pole, the tuning resistor R_M and the capacitor C, so that both can be extracted together and f0 checked on the extracted netlist. Its schematic, cells/pole_core.spice, is written by the sizing package (`make sizing`) from its own template and the sizes file, apart from the layout. No net joins R_M and C inside the cell. The section joins them through the conveyor.

## Design

| Port | Connects to |
|---|---|
| IN | every capacitor unit's bottom plate (Metal5) |
| ZN | every capacitor unit's top plate (TopMetal1) |
| XP | one end of R_M |
| XN | the other end of R_M |
| VC | the gate of R_M |
| VSS | the bulk of R_M, the substrate |

| Part | Kit device | Size |
|---|---|---|
| R_M | sg13_hv_nmos | W/L = 11/2 um in 2 fingers, as the tuning resistor |
| C | cap_cmim, 4 x 4 units | 20.36 um square units, 10.0008 pF at cap_typ against 10 pF in the sizes file |

The kit's cap_cmim has its top plate on its first terminal, so every unit is written with ZN first and IN second. The sizes file's [capacitor] table holds the unit side (unit_um), rows and columns that the layout reads.

The sizing package solves the unit side on the 5 nm grid from the kit's area term cap_carea (1.5 fF/um2 at cap_typ) and the perimeter term CJSW of the cmim_core model (40 aF/um), so that the array holds C within 0.5 % at cap_typ. A 4 x 4 array keeps each unit well inside the kit's MIM size rules (1.14 um to 75 um on a side), and a 1 x 1 array would need an 81.6 um unit, which the rules refuse. The kit's capacitor corners scale cap_carea by 0.9 (cap_bcs) and 1.1 (cap_wcs) and leave CJSW alone. The kit has no separate perimeter parameter for its corners.

## Extracted C

`benches/extracted_c.py NETLIST [--corner NAME]` simulates the capacitance between IN and ZN of a pole core netlist under one corner's model header, so that cap_bcs and cap_wcs apply. The deck (benches/extracted_c.sp) drives IN with 1 V at 1 MHz, holds ZN, XP, XN and VC at fixed voltages, and takes C = Im(I)/(2 pi f V) from the current into ZN. Wiring capacitance between IN and ZN counts, and wiring capacitance from either to another port does not. The script prints `c_pf = value`.

At tt it also compares C with C of the sizes file and with the hand calculation rows x columns x (cap_carea w l + CJSW 2 (w + l)), both terms read by name from the kit's model files. It fails when either comparison is off by more than 2 %. It also fails when the netlist is missing, has no subcircuit pole_core, lacks the pin IN or ZN, has a pin that the pole core does not have, holds a line that it cannot read, or gives no positive C.

The table comes from `studies/pole_core/run.py` on cells/pole_core.spice (run of 2026-12-25, ngspice-45).

| Corner | Capacitor corner | C (pF) |
|---|---|---|
| tt | cap_typ | 10.0008 |
| ss_cold | cap_wcs | 10.9931 |
| ss_hot | cap_wcs | 10.9998 |
| ff_cold | cap_bcs | 9.0039 |
| ff_hot | cap_bcs | 9.0093 |

At tt, C is 0.008 % above the sizes file and equal to the hand calculation. The small spread within a capacitor corner comes from the model's temperature coefficients.

## f0 preview

This is a preview of acceptance row A1, not a signed-off figure. `studies/pole_core/run.py` places the pole core netlist in the sizing package's stand-in network, a behavioural DD-DXCCII with an ideal W buffer, and runs it at the five corners at VC_MIN, at each corner's VC for 5 MHz and at VC = VDD. f0 is where the phase of OUT/IN falls through +90 degrees. R_M is the inverse of the small-signal conductance between XP and XN of the same netlist, with every port held at the network's .op voltages, which is 1/gds of the triode device. C is the extracted C above at the same corner. Because the extracted netlist numbers its devices anew, R_M is not read from a device name.

The first table comes from `studies/pole_core/run.py` on cells/pole_core.spice (run of 2026-12-25, ngspice-45), where f0 agrees with 2/(2 pi R_M C) by construction of the stand-in. The extracted netlist's table follows it.

| Corner | Setting | VC - AGND (V) | R_M (kohm) | C (pF) | 2/(2 pi R_M C) (MHz) | f0 (MHz) | f0 error (%) |
|---|---|---|---|---|---|---|---|
| tt | VC_MIN | 1.0600 | 21.504 | 10.0008 | 1.480 | 1.480 | +0.000 |
| tt | 5 MHz setting | 1.2480 | 6.371 | 10.0008 | 4.995 | 4.995 | +0.000 |
| tt | VC = VDD | 1.6500 | 2.163 | 10.0008 | 14.716 | 14.716 | +0.000 |
| ss_cold | VC_MIN | 1.0600 | 44.210 | 10.9931 | 0.655 | 0.655 | +0.000 |
| ss_cold | 5 MHz setting | 1.2940 | 5.800 | 10.9931 | 4.992 | 4.992 | +0.000 |
| ss_cold | VC = VDD | 1.4850 | 2.902 | 10.9931 | 9.979 | 9.979 | +0.000 |
| ss_hot | VC_MIN | 1.0600 | 19.443 | 10.9998 | 1.488 | 1.488 | +0.000 |
| ss_hot | 5 MHz setting | 1.3450 | 5.788 | 10.9998 | 4.999 | 4.999 | +0.000 |
| ss_hot | VC = VDD | 1.4850 | 4.180 | 10.9998 | 6.924 | 6.924 | +0.000 |
| ff_cold | VC_MIN | 1.0600 | 19.702 | 9.0039 | 1.794 | 1.794 | +0.000 |
| ff_cold | 5 MHz setting | 1.1860 | 7.057 | 9.0039 | 5.010 | 5.010 | +0.000 |
| ff_cold | VC = VDD | 1.8150 | 1.188 | 9.0039 | 29.759 | 29.760 | +0.000 |
| ff_hot | VC_MIN | 1.0600 | 13.438 | 9.0093 | 2.629 | 2.629 | +0.000 |
| ff_hot | 5 MHz setting | 1.2020 | 7.079 | 9.0093 | 4.991 | 4.991 | +0.000 |
| ff_hot | VC = VDD | 1.8150 | 2.124 | 9.0093 | 16.631 | 16.631 | +0.000 |

The 5 MHz settings are the sizes file's values, rounded to 1 mV, so f0 there lies within 0.2 % of 5 MHz rather than on it.

### On the extracted netlist

The layout's extraction is `signoff extract signoff/allpass.toml pole_core` (Magic, capacitance only), which writes build/extracted/pole_core.spice: the 16 units of 20.36 um and the tuning resistor, with 23.3 fF of wiring between IN and ZN, 61.3 fF from IN to VSS and 12.3 fF from ZN to VSS. The table comes from `studies/pole_core/run.py --netlist ../../build/extracted/pole_core.spice` (run of 2026-12-25, ngspice-45, on the layout of the pole core's first commit). C at tt is 10.0242 pF, +0.242 % from the sizes file and +0.233 % from the hand calculation, inside the 2 % that `make extracted-c` holds in CI.

| Corner | Setting | VC - AGND (V) | R_M (kohm) | C (pF) | 2/(2 pi R_M C) (MHz) | f0 (MHz) | f0 error (%) |
|---|---|---|---|---|---|---|---|
| tt | VC_MIN | 1.0600 | 21.504 | 10.0242 | 1.477 | 1.476 | -0.061 |
| tt | 5 MHz setting | 1.2480 | 6.371 | 10.0242 | 4.984 | 4.981 | -0.061 |
| tt | VC = VDD | 1.6500 | 2.163 | 10.0242 | 14.682 | 14.673 | -0.061 |
| ss_cold | VC_MIN | 1.0600 | 44.210 | 11.0165 | 0.654 | 0.653 | -0.056 |
| ss_cold | 5 MHz setting | 1.2940 | 5.800 | 11.0165 | 4.982 | 4.979 | -0.056 |
| ss_cold | VC = VDD | 1.4850 | 2.902 | 11.0165 | 9.957 | 9.952 | -0.056 |
| ss_hot | VC_MIN | 1.0600 | 19.443 | 11.0231 | 1.485 | 1.484 | -0.055 |
| ss_hot | 5 MHz setting | 1.3450 | 5.788 | 11.0231 | 4.989 | 4.986 | -0.055 |
| ss_hot | VC = VDD | 1.4850 | 4.180 | 11.0231 | 6.909 | 6.905 | -0.055 |
| ff_cold | VC_MIN | 1.0600 | 19.702 | 9.0272 | 1.790 | 1.788 | -0.068 |
| ff_cold | 5 MHz setting | 1.1860 | 7.057 | 9.0272 | 4.997 | 4.993 | -0.068 |
| ff_cold | VC = VDD | 1.8150 | 1.188 | 9.0272 | 29.683 | 29.663 | -0.067 |
| ff_hot | VC_MIN | 1.0600 | 13.438 | 9.0326 | 2.622 | 2.621 | -0.067 |
| ff_hot | 5 MHz setting | 1.2020 | 7.079 | 9.0326 | 4.978 | 4.975 | -0.068 |
| ff_hot | VC = VDD | 1.8150 | 2.124 | 9.0326 | 16.588 | 16.577 | -0.067 |

f0 lies 0.055 % to 0.068 % below 2/(2 pi R_M C) at every point. The wiring from ZN to VSS (12.3 fF, 0.12 % of C) is left out of C between IN and ZN and is of the size that would give such a shift, but the cause was not traced further. The extraction carries no wiring resistance, so R_M here is the device's 1/gds alone.

