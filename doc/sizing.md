# Sizing of the tuning network

This document is written by the sizing package (python -m sizing write), which `make sizing` runs. Every figure in it comes from the run of 2026-12-25 with ngspice-45 on the kit's sg13_hv_nmos model. A new run overwrites it, so do not edit it.

## Design

The tuning network is the triode NMOS R_M between XP and XN and the capacitor C between IN and ZN, with f0 = 2/(2 pi R_M C). The package sizes W/L, C and the bottom of the VC range from ngspice .op data at the five corners of the specification and at two crossings, fast transistors with cap_bcs at 2.97 V and -40 C or 125 C.

| Quantity | Value |
|---|---|
| triode device | sg13_hv_nmos, W/L = 11/2 um, 2 fingers |
| C | 10 pF, 6667 um2 of cap_cmim |
| capacitor array | 4 x 4 cap_cmim units of 20.36 um, 10.0008 pF at cap_typ |
| VC range | AGND + 1.06 V to VDD |
| corner that sets W | ss_hot |
| corner that sets VC_MIN | ff_hot_low |

The package writes these values to sizing/sizes.toml, which the schematic templates and ammlay read, and the tuning resistor's schematic to cells/tuning_resistor.spice. The subcircuit's ports are XP, XN, VC and VSS, and VSS is the bulk.

The capacitor is a square array of square cap_cmim units. The package solves the unit's side on the 5 nm grid from the kit's area and perimeter terms at cap_typ, so that the array holds C within 0.5 %, and refuses a unit outside the kit's MIM size rules. It writes the pole core's schematic to cells/pole_core.spice, with the ports IN, ZN, XP, XN, VC and VSS. The tuning resistor's device lies between XP and XN, and every capacitor unit has its top plate on ZN and its bottom plate on IN. The sizing testbench below uses the same array.

### Device data

Every corner has one .op deck with one sg13_hv_nmos per size and gate drive. Each device has its source and drain at AGND, its bulk at 0 V and its gate at AGND plus a gate drive from 0.90 V to VDD/2 in 5 mV steps. The package reads gds and Vth of each device from .op, takes R_M = 1/gds and interpolates it in log R between the steps.

### W/L

L is 2 um. W comes from equation (3) at VC = VDD at the slow corners, with C at cap_wcs. A 10/2 um probe device gives mu_n Cox and Vth from its .op at that point, and W is the smallest that gives f0 >= 6.90 MHz, which is the 6 MHz of B1_high with 15 % margin. Equation (3) asks for 10.98 um at ss_hot, which rounds up to 11 um on a 0.5 um step. The fingers are the smallest even count with at most 10 um each.

| Probe corner | VC - AGND (V) | Vth (V) | mu_n Cox (uA/V2) |
|---|---|---|---|
| ss_cold | 1.485 | 1.0288 | 137.35 |
| ss_hot | 1.485 | 0.9329 | 78.63 |

The chosen device's own 1/gds gives f0 = 6.923 MHz at VC = VDD at ss_hot, the lowest over the corners.

### VC_MIN

VC_MIN is the highest VC - AGND, rounded down to 10 mV, at which 2/(2 pi R_M C) is at most 3.80 MHz at every corner, which is the 4 MHz of B1_low with 5 % margin. C is taken at each corner's own capacitor corner. A 5 % margin is enough because the section's loops lower f0 below 2/(R_M C) in every schematic study of the section (Ammlay architecture, The section's loop). The device must also be in inversion at VC_MIN, so the sizing fails when VC_MIN - AGND - Vth is zero or less at any corner.

| Corner | VC - AGND for 3.80 MHz (V) | Vth at VC_MIN (V) | Overdrive at VC_MIN (mV) | 2/(2 pi R_M C) at VC_MIN (MHz) |
|---|---|---|---|---|
| tt | 1.1906 | 0.9690 | 91.0 | 1.480 |
| ss_cold | 1.2414 | 1.0241 | 35.9 | 0.655 |
| ss_hot | 1.2547 | 0.9286 | 131.4 | 1.488 |
| ff_cold | 1.1431 | 0.9721 | 87.9 | 1.795 |
| ff_hot | 1.1328 | 0.8817 | 178.3 | 2.632 |
| ff_cold_low | 1.0819 | 0.9129 | 147.1 | 3.220 |
| ff_hot_low | 1.0666 | 0.8199 | 240.1 | 3.688 |

ss_cold has the least overdrive, only 36 mV above threshold. There R_M is largest and depends most steeply on VC, so an error in VC or in Vth moves the bottom of the range most at that corner.

### C

| C (pF) | Area (um2) | sqrt(kT/C) at 300 K (uV) | W (um) | Fingers | VC_MIN - AGND (V) | Smallest R_M/2 (kohm) | Largest R_M/2 (kohm) | Within the rule |
|---|---|---|---|---|---|---|---|---|
| 5 | 3333 | 28.8 | 5.5 | 2 | 1.06 | 1.195 | 43.01 | no |
| 7.5 | 5000 | 23.5 | 8.5 | 2 | 1.06 | 0.771 | 28.41 | no |
| 10 | 6667 | 20.4 | 11 | 2 | 1.06 | 0.594 | 22.11 | yes |
| 15 | 10000 | 16.6 | 16.5 | 2 | 1.06 | 0.394 | 14.83 | yes |
| 20 | 13333 | 14.4 | 22 | 4 | 1.06 | 0.297 | 11.05 | no |

A larger C lowers the kT/C noise and the load R_M/2 that the conveyor's X loops drive, and costs area. A smaller C needs a narrower device and so a larger R_M, which loads the X loops and raises the R_M I_err/2 term of the offset, so the package takes the smallest C whose largest R_M/2 is at most 25 kohm with at most 10000 um2 of cap_cmim, which is 10 pF.

## R_M and f0 at every corner

R_M from .op is 1/gds of the device data. R_M from equation (3) uses the best of the three attempts below (minimax). f0 comes from .ac of the tuning network under the corner, with the chosen device, C as cap_cmim units, a behavioural conveyor and an ideal W buffer, where the phase of OUT/IN falls through +90 degrees. That stand-in lives in this sizing testbench only. 2/(2 pi R_M C) uses 1/gds of the same deck's .op and C simulated alone under the corner.

### tt (tt, 3.30 V, 27 C, cap_typ)

| Setting | VC - AGND (V) | R_M from .op (kohm) | R_M from equation (3) (kohm) | Equation (3) error (%) | 2/(2 pi R_M C) (MHz) | f0 (MHz) | f0 error (%) |
|---|---|---|---|---|---|---|---|
| VC_MIN | 1.0600 | 21.504 | 23.200 | +7.9 | 1.480 | 1.480 | +0.00 |
| 5 MHz setting | 1.2482 | 6.366 | 6.022 | -5.4 | 5.000 | 5.000 | +0.00 |
| VC = VDD | 1.6500 | 2.163 | 2.333 | +7.9 | 14.716 | 14.716 | +0.00 |

### ss_cold (ss, 2.97 V, -40 C, cap_wcs)

| Setting | VC - AGND (V) | R_M from .op (kohm) | R_M from equation (3) (kohm) | Equation (3) error (%) | 2/(2 pi R_M C) (MHz) | f0 (MHz) | f0 error (%) |
|---|---|---|---|---|---|---|---|
| VC_MIN | 1.0600 | 44.210 | 50.936 | +15.2 | 0.655 | 0.655 | +0.00 |
| 5 MHz setting | 1.2945 | 5.787 | 5.753 | -0.6 | 5.003 | 5.003 | +0.00 |
| VC = VDD | 1.4850 | 2.902 | 3.343 | +15.2 | 9.979 | 9.979 | +0.00 |

### ss_hot (ss, 2.97 V, 125 C, cap_wcs)

| Setting | VC - AGND (V) | R_M from .op (kohm) | R_M from equation (3) (kohm) | Equation (3) error (%) | 2/(2 pi R_M C) (MHz) | f0 (MHz) | f0 error (%) |
|---|---|---|---|---|---|---|---|
| VC_MIN | 1.0600 | 19.443 | 20.017 | +3.0 | 1.488 | 1.488 | +0.00 |
| 5 MHz setting | 1.3450 | 5.787 | 5.803 | +0.3 | 5.000 | 5.000 | +0.00 |
| VC = VDD | 1.4850 | 4.180 | 4.303 | +3.0 | 6.924 | 6.924 | +0.00 |

### ff_cold (ff, 3.63 V, -40 C, cap_bcs)

| Setting | VC - AGND (V) | R_M from .op (kohm) | R_M from equation (3) (kohm) | Equation (3) error (%) | 2/(2 pi R_M C) (MHz) | f0 (MHz) | f0 error (%) |
|---|---|---|---|---|---|---|---|
| VC_MIN | 1.0600 | 19.702 | 22.387 | +13.6 | 1.794 | 1.794 | +0.00 |
| 5 MHz setting | 1.1856 | 7.074 | 6.231 | -11.9 | 4.998 | 4.998 | +0.00 |
| VC = VDD | 1.8150 | 1.188 | 1.350 | +13.6 | 29.759 | 29.760 | +0.00 |

### ff_hot (ff, 3.63 V, 125 C, cap_bcs)

| Setting | VC - AGND (V) | R_M from .op (kohm) | R_M from equation (3) (kohm) | Equation (3) error (%) | 2/(2 pi R_M C) (MHz) | f0 (MHz) | f0 error (%) |
|---|---|---|---|---|---|---|---|
| VC_MIN | 1.0600 | 13.438 | 13.801 | +2.7 | 2.629 | 2.629 | +0.00 |
| 5 MHz setting | 1.2022 | 7.074 | 6.889 | -2.6 | 4.995 | 4.995 | +0.00 |
| VC = VDD | 1.8150 | 2.124 | 2.182 | +2.7 | 16.631 | 16.631 | +0.00 |

### ff_cold_low (ff, 2.97 V, -40 C, cap_bcs)

| Setting | VC - AGND (V) | R_M from .op (kohm) | R_M from equation (3) (kohm) | Equation (3) error (%) | 2/(2 pi R_M C) (MHz) | f0 (MHz) | f0 error (%) |
|---|---|---|---|---|---|---|---|
| VC_MIN | 1.0600 | 10.983 | 11.600 | +5.6 | 3.219 | 3.219 | +0.00 |
| 5 MHz setting | 1.1240 | 7.074 | 6.770 | -4.3 | 4.998 | 4.998 | +0.00 |
| VC = VDD | 1.4850 | 1.916 | 2.023 | +5.6 | 18.455 | 18.455 | +0.00 |

### ff_hot_low (ff, 2.97 V, 125 C, cap_bcs)

| Setting | VC - AGND (V) | R_M from .op (kohm) | R_M from equation (3) (kohm) | Equation (3) error (%) | 2/(2 pi R_M C) (MHz) | f0 (MHz) | f0 error (%) |
|---|---|---|---|---|---|---|---|
| VC_MIN | 1.0600 | 9.589 | 9.702 | +1.2 | 3.685 | 3.685 | +0.00 |
| 5 MHz setting | 1.1354 | 7.074 | 7.004 | -1.0 | 4.995 | 4.995 | +0.00 |
| VC = VDD | 1.4850 | 3.025 | 3.061 | +1.2 | 11.679 | 11.679 | +0.00 |

## Equation (3)

Equation (3) of the paper gives R_M = 1/(mu_n Cox (W/L) (VC - AGND - Vth)). The package makes three attempts at it at every corner and compares each with 1/gds at VC_MIN, at the 5 MHz setting and at VC = VDD.

1. Vth from .op at each point, and mu_n Cox from gds at the 5 MHz setting. This attempt reproduces its own fit point, so its error at the 5 MHz setting does not count.
2. mu_n Cox and Vth fitted by least squares in log R over the grid points from VC_MIN to VDD.
3. mu_n Cox and Vth fitted by minimax in log R over the same points.

| Corner | Attempt | mu_n Cox (uA/V2) | Vth (V) | Error at VC_MIN (%) | Error at 5 MHz (%) | Error at VDD (%) | Worst counted (%) |
|---|---|---|---|---|---|---|---|
| tt | Vth from .op | 103.03 | 0.9710 | -9.8 | (+0.0) | +20.9 | 20.9 |
| tt | least squares | 121.35 | 1.0003 | +16.6 | -5.1 | +6.6 | 16.6 |
| tt | minimax | 118.78 | 0.9940 | +7.9 | -5.4 | +7.9 | 7.9 |
| ss_cold | Vth from .op | 117.34 | 1.0267 | -2.2 | (+0.0) | +17.1 | 17.1 |
| ss_cold | least squares | 121.55 | 1.0341 | +30.4 | -0.7 | +14.3 | 30.4 |
| ss_cold | minimax | 119.57 | 1.0301 | +15.2 | -0.6 | +15.2 | 15.2 |
| ss_hot | Vth from .op | 75.98 | 0.9316 | -6.4 | (+0.0) | +3.7 | 6.4 |
| ss_hot | least squares | 78.86 | 0.9476 | +5.5 | +0.2 | +2.6 | 5.5 |
| ss_hot | minimax | 78.05 | 0.9436 | +3.0 | +0.3 | +3.0 | 3.0 |
| ff_cold | Vth from .op | 121.16 | 0.9735 | -13.3 | (+0.0) | +51.3 | 51.3 |
| ff_cold | least squares | 172.54 | 1.0191 | +30.9 | -10.5 | +11.5 | 30.9 |
| ff_cold | minimax | 167.65 | 1.0116 | +13.6 | -11.9 | +13.6 | 13.6 |
| ff_hot | Vth from .op | 80.57 | 0.8832 | -5.8 | (+0.0) | +14.8 | 14.8 |
| ff_hot | least squares | 94.78 | 0.9254 | +6.0 | -2.1 | +1.5 | 6.0 |
| ff_hot | minimax | 92.93 | 0.9182 | +2.7 | -2.6 | +2.7 | 2.7 |
| ff_cold_low | Vth from .op | 122.12 | 0.9136 | -7.8 | (+0.0) | +36.9 | 36.9 |
| ff_cold_low | least squares | 175.68 | 0.9742 | +9.8 | -2.4 | +5.8 | 9.8 |
| ff_cold_low | minimax | 174.57 | 0.9702 | +5.6 | -4.3 | +5.6 | 5.6 |
| ff_hot_low | Vth from .op | 81.66 | 0.8207 | -3.3 | (+0.0) | +11.4 | 11.4 |
| ff_hot_low | least squares | 96.26 | 0.8671 | +2.1 | -0.5 | +1.0 | 2.1 |
| ff_hot_low | minimax | 95.67 | 0.8641 | +1.2 | -1.0 | +1.2 | 1.2 |

The worst counted error of each attempt over every corner is 51.3 % for Vth from .op, 30.9 % for least squares, 15.2 % for minimax. The best is minimax, with 15.2 % at ss_cold, against a limit of 10 %.

The agreement of equation (3) is therefore not met. It misses at ff_cold, ss_cold. The f0 check above uses 1/gds and does not depend on equation (3).

The table below gives mu_n Cox at each setting from its own .op point with the .op Vth, gds/((W/L) (VC - AGND - Vth)). It rises with the gate drive at every corner, by +10.8 % to +74.6 % from VC_MIN to VDD, so one constant mu_n Cox can follow 1/gds only as closely as the attempts above show.

| Corner | mu_n Cox at VC_MIN (uA/V2) | at the 5 MHz setting (uA/V2) | at VDD (uA/V2) | Change from VC_MIN to VDD (%) |
|---|---|---|---|---|
| tt | 92.89 | 103.03 | 124.60 | +34.1 |
| ss_cold | 114.71 | 117.34 | 137.36 | +19.7 |
| ss_hot | 71.15 | 75.98 | 78.82 | +10.8 |
| ff_cold | 104.99 | 121.16 | 183.35 | +74.6 |
| ff_hot | 75.90 | 80.57 | 92.48 | +21.8 |
| ff_cold_low | 112.55 | 122.12 | 167.17 | +48.5 |
| ff_hot_low | 78.99 | 81.66 | 90.94 | +15.1 |

## Targets for the conveyor, the buffer and the budgets

The package computes these from the figures above and the budgets of the plan. The supply and offset limits are B5 (1.5 mA) and B6 (15 mV at 3 sigma) of the specification.

| Target | Value | Unit | Formula |
|---|---|---|---|
| x_load_min_ohm | 594.0 | ohm | smallest R_M/2 over the corners and settings |
| x_load_max_ohm | 22110.0 | ohm | largest R_M/2 over the corners and settings |
| alpha_beta_gamma_tolerance_pct | 0.5 | % | A1 limit less the shares of the buffer's phase, 2 R_x/R_M, the X loop lag and C; alpha_n beta_3 gamma must lie within 1 plus or minus this |
| r_x_6mhz_max_ohm | 43.41 | ohm | R_x <= 0.75 % of the smallest R_M at the 5 MHz setting (2 R_x/R_M <= 1.5 %) |
| r_zn_min_ohm | 151800.0 | ohm | R_zn >= R_M/(2 (10^(0.2/20) - 1)) at the largest R_M of the 5 MHz setting |
| r_zn_vc_min_ohm | 949000.0 | ohm | the same at the largest R_M at VC_MIN, for information |
| gamma_min | 0.9495 |  | gamma >= 10^(-0.45/20), the B2 share |
| supply_ua | 1210.0 | uA | conveyor with its bias 650 uA + servo 20 uA + W buffer 540 uA, at ff hot |
| supply_margin_ua | 290.0 | uA | B5 limit less the sum above |
| supply_margin_pct | 19.33 | % | the margin as a share of B5 |
| error_current_max_ua | 0.3393 | uA | error current into ZN (3 sigma) that gives half of B6 through the largest R_M/2 at VC_MIN, without a servo |
| servo_current_ua | 23.57 | uA | servo current that nulls a 14 mV buffer offset through the smallest R_M/2, at VC = VDD |

## Check

`make sizing-check` runs `python -m sizing check`. It sizes everything again in a temporary folder and prints one line per item. It fails when sizing/sizes.toml or the cell would change, when f0 misses 2/(2 pi R_M C) by more than 10 % at any corner and setting, when 2/(2 pi R_M C) from the device data misses either B1 margin at any corner, or when the device leaves inversion at VC_MIN. An unmet equation (3) agreement passes only while signoff/pending lists ammlay:sizing:equation3, and a listed row that is met fails.

This run did not simulate the conveyor, the W buffer or mismatch. Their targets above are derived, not measured.

## Conveyor

The package also sizes the conveyor, writes its devices to the [conveyor] tables of sizing/sizes.toml and its schematic to cells/conveyor.spice. It probes one device of each group with .op at every corner of the specification for gm/Id, gds/Id and its capacitances per um, and evaluates these hand equations.

- Gm1 = 1/(1/gm + R/2) for a pair with R between its sources.
- R_x = 2 pi f C_G / (Gm1 gm_out), where C_G is the capacitance at the output gates and gm_out the output pair's gm.
- The DC gain error at a load R_L is R_x0/(R_L + R_x0), with R_x0 = 1/(Gm1 R_G gm_out) and R_G the resistance at the gates.
- The lag at 18 MHz is atan(f/f_u), with f_u = Gm1 gm_out R_L / (2 pi (C_G + Cc gm_out R_L)).
- The alpha error at 5 MHz is 2 pi f R_L (Cc + C_X), because the copies also carry the current into Cc and into C_X, the other capacitance at X.
- Cc lies between Gm1/(2 pi f_F tan 40.5 degrees), for 49.5 degrees of margin against the fold-node pole f_F, and the largest Cc that keeps both the lag within 18.2 degrees and the alpha error within 2.73 %.

The output pair takes the current left in the 650 uA budget less 10 % at the worst corner, 55.5 uA by design, because R_x, the DC gain and the lag all improve with it. The sizing fails when a figure below misses its row less 10 % at any corner, or when Cc = 0.195 pF, which simulation chose, leaves its window. These are hand-model figures. The block's benches measure the same rows on the schematic.

| Corner | Output (uA) | VDD (uA) | Gm1 (uS) | gm_out (uS) | C_G (fF) | R_x at 6 MHz (ohm) | Gain error (%) | Lag at 18 MHz (deg) | Alpha error (%) | Fold pole (MHz) | Cc window (pF) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 49.7 | 579 | 221 | 451 | 54 | 20.4 | 0.29 | 9.2 | 2.61 | 438 | 0.094 to 0.207 |
| ss_cold | 49.5 | 575 | 238 | 490 | 52 | 16.8 | 0.22 | 8.1 | 2.63 | 469 | 0.095 to 0.205 |
| ss_hot | 48.7 | 567 | 193 | 358 | 54 | 29.4 | 0.65 | 11.4 | 2.58 | 363 | 0.099 to 0.211 |
| ff_cold | 50.4 | 590 | 241 | 529 | 54 | 16.1 | 0.19 | 7.9 | 2.66 | 497 | 0.090 to 0.202 |
| ff_hot | 49.6 | 580 | 197 | 388 | 57 | 28.0 | 0.55 | 11.1 | 2.59 | 387 | 0.095 to 0.209 |

## W buffer

The package also sizes the W buffer, writes its devices to the [wbuffer] tables of sizing/sizes.toml and its schematic to cells/wbuffer.spice. It probes one device of each group with .op at every corner of the specification for gm/Id, gmb/Id, gds/Id, its capacitances per um and, against a diode twin, the current that its drain voltage adds. It evaluates these hand equations.

- The follower pair runs at the stack current times the ratio, times exp((ln f_n/g_n + ln f_p/g_p)/(1/g_n + 1/g_p)), where f is what each follower's drain voltage adds at the stack diode's Vgs and g its gm/Id.
- The pair's transconductance into GN is the gm of one input device, and T0 = gm R_GN A, with R_GN the mirror's, the feed's and the sink's output resistance parallel to the cascoded feedback side and A = (gm_n + gm_p)/G the follower pair's gain, G = gm_n + gmb_n + gds_n + gm_p + gds_p.
- T(s) = T0 (1 + s/2p_m) / ((1 + s R_GN C_G)(1 + s/p_o)(1 + s/p_m)(1 + s/p_c)), where C_G is the whole gate capacitance with ZN held, p_m the mirror's pole, p_c the pole at the feedback cascode's source and p_o = G C_G/(C_G + C_gs) / (C_L + C_out) the follower pair's pole at OUT.
- OUT/ZN = (T + F)/(1 + T), where F = s C_f A R_GN / ((1 + s R_GN C_G)(1 + s/p_o)) carries ZN onto the gates through the feedforward capacitor C_f.
- |Zout| = |1/(G' (1 + T))| with ZN held and no load, where G' falls from G to G C_G/(C_G + C_gs) above the gates' pole, because OUT drives the gates through C_gs.

The stack ratio is the largest that keeps the hand model's VDD current within 540 uA less 10 % at every corner, 41, because the output pole and |Zout| both improve with it. |Zout| alone would need a ratio of 24. The tail of 67 uA was chosen by simulation, and the hand model's gamma of 0.9495 needs 51 uA. The feedforward capacitor of 1.4 pF was chosen by simulation inside the hand model's window of 1.2 pF to 2.08 pF. The bridge of 0.2 pF between the follower gates was chosen by simulation, and the model holds GP to GN. The sizing fails when a figure below misses its row at any corner, except the largest gain, which the model reads 0.01 to 0.02 high. These are hand-model figures. The block's benches measure the same rows on the schematic.

| Corner | Output (uA) | VDD (uA) | gm (uS) | G (mS) | A | C_G (fF) | T0 | f_u (MHz) | f_z (MHz) | p_o at 5 pF (MHz) | gamma min | gamma max | Lag at 5 MHz (deg) | |Zout| (ohm) | Phase margin (deg) | Overshoot (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 359.2 | 454 | 585 | 9.27 | 0.914 | 1616 | 258 | 52.7 | 66.5 | 207 | 0.9809 | 1.0437 | 1.12 | 27.9 | 68.2 | 6.3 |
| ss_cold | 344.6 | 438 | 649 | 10.36 | 0.909 | 1757 | 275 | 53.4 | 67.1 | 236 | 0.9816 | 1.0274 | 1.08 | 24.1 | 70.2 | 4.9 |
| ss_hot | 337.5 | 432 | 460 | 7.21 | 0.908 | 1756 | 195 | 37.8 | 47.5 | 167 | 0.9670 | 1.0257 | 1.53 | 47.5 | 70.7 | 4.9 |
| ff_cold | 390.6 | 487 | 695 | 11.45 | 0.919 | 1477 | 298 | 68.9 | 87.8 | 245 | 0.9875 | 1.0600 | 0.89 | 18.2 | 65.8 | 7.6 |
| ff_hot | 369.5 | 465 | 490 | 7.86 | 0.918 | 1476 | 214 | 48.5 | 61.9 | 171 | 0.9773 | 1.0585 | 1.27 | 36.7 | 66.3 | 7.6 |
