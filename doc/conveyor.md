# Conveyor

The conveyor is the DD-DXCCII of the all-pass section (Ammlay architecture, Conveyor). It holds two X loops, XP and XN, each with its own Z copy, and the bias that both loops share. You get its schematic as the subcircuit `conveyor` in cells/conveyor.spice, which the sizing package writes from its template when you run `make sizing`. Do not edit the cell, because `make sizing-check` fails when it differs from a fresh sizing.

Every device is a kit device: sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim. The cell has three subcircuits: `conveyor_bias`, `conveyor_loop` (one X loop with its Z copy) and `conveyor`, which places the bias and two loops. A bench that opens one loop can therefore place the loop subcircuit with its pair-3 gate on a port of its own.

## Ports

| Port | Direction | Description |
|---|---|---|
| Y1, Y2, Y3 | input | gates of the input pairs |
| XP, XN | output | the two X terminals, V(XP) = V(Y1) - V(Y2) + V(Y3) and V(XN) = -V(XP), both about AGND |
| ZP, ZN | output | the Z copies of the XP and XN currents |
| AGND | input | analog ground, a gate only |
| VDD, VSS | supply | 3.3 V and 0 V; VSS is also the bulk of every NMOS and the rppd body |
| IBIAS | input | a 10 uA current that an external source pushes into the pin from VDD |

## Signal path

Each loop is a differential-difference stage of three NMOS pairs. The pairs' A drains and B drains each go through NMOS cascodes into the sources of a PMOS folded cascode, a cascoded NMOS mirror returns the B branch to the A branch, and a class-AB output pair drives X.

| Loop | Pair 1 (A, B) | Pair 2 (A, B) | Pair 3 (A, B) | Z output |
|---|---|---|---|---|
| XP | Y1, Y2 | Y3, AGND | AGND, XP | ZP |
| XN | Y2, Y1 | AGND, Y3 | AGND, XN | ZN |

### Sign of the Z currents

The Z copies repeat the output pair's P and N currents, so the current that leaves the cell at ZP equals the current that leaves it at XP, and the same holds for ZN and XN. Put the other way, positive current into the ZP pin means positive current into the XP pin. The alpha bench measures exactly this ratio, I(Z)/I(X) = 1.

With ZP on IN and ZN on the capacitor's top plate (Ammlay architecture, Signal path), R_M carries 2 (v_in + v_out)/R_M from XP to XN, and ZN delivers minus that current into the top plate. The node equation at ZN then gives T = (s - 2/(R_M C))/(s + 2/(R_M C)), so the pole is in the left half plane. The section run below confirms it: with the triode R_M at the 5 MHz setting and C = 10 pF at tt, OUT/IN goes from +177.7 degrees at 100 kHz through +89.7 degrees at 5 MHz to +32.1 degrees at 18 MHz, and a 10 mV step at IN settles to -10 mV.

## Circuit

| Part | Devices | Choice | Reason |
|---|---|---|---|
| Input pairs | XA1 to XB3, 50/0.5 um | 20 uA per device, two tails per pair with 4.5 kohm of rppd between the sources | The tails keep the pairs apart, so no square-law term reaches X. 4.5 kohm makes Gm1 spread less over the corners than the study's 2.1 kohm, so that the Cc that ff_cold needs costs less R_x at ss_hot. |
| Input cascodes | XQA1 to XQB3, 10/0.45 um, gate VCI | one per input device | They keep the 150 um of input drains off the fold nodes, which puts the fold-node pole at 360 MHz to 500 MHz in the hand model, and they raise the gates' resistance, which the DC gain needs. |
| Folded cascode | XFA, XFB 80/1 um at 80 uA; XCA, XCB 18/0.45 um at 20 uA | PMOS current sources and PMOS cascodes | The fold carries the three tails and 20 uA for the cascode branch. |
| Class-AB control | XFP, XFN in the A branch, XDP, XDN as the dummy in the B branch | a Monticelli floating source, its gates from replica stacks in the bias | The dummy makes the B branch's PMOS cascode see the same drain voltage as the A branch's. |
| Mirror | XCNA, XCNB 12/0.6 um; XMA, XMB 30/3 um | cascoded, diode on the B side | The long mirror also slows the B half of the signal, which gave 2 to 3 degrees more phase margin at ff_cold than 20/2 um (variants run). |
| Output pair and Z copies | XOP, XZP 8.615/0.4 um; XON, XZN 3.6/0.45 um; cascodes XOPC, XZPC and XONC, XZNC on VCP and VCN | 56 uA by design, about 39 to 45 uA in simulation | Each copy shares its device's gate and its cascode's gate, so copy and device see the same drain voltage. |
| Compensation | XCC, 0.195 pF cap_cmim from X straight into NA, the NMOS cascode's source | NA only, no series device | A series triode MOS, as the study had, cost the loop its gain margin at an open X (variants run), and a second capacitor into the fold node cost phase margin. |
| Gate bridge | XGG, 0.4 pF cap_cmim from GP to GN | ties the output gates together above the floating source's bandwidth | Without it the PMOS gate is a fast path that the compensation does not reach, and the phase margin at ff_cold falls from 50.0 to 47.2 degrees (variants run). |
| Bias | XR takes IBIAS; six branches of 5 uA give VBP, VCP, VCN, VCI, VFN and VFP | each cascode gate sits on a diode above a triode device with the same gate | The triode device sets the headroom of the device below each cascode at every corner. |
| Bias bypass | XBP from VCP to VDD, XBN from VCN to VSS, 0.6 pF each | | The output cascodes couple X into these gates. Without the capacitors a loop with X unloaded has a gain margin of -5.5 dB (variants run). |

The sizing package writes all of these sizes from the rules in the next section. The compensation, the bridge, the bypass and the two triode ratios of the cascode biases come from simulation.

## Sizing

The package sizes the conveyor after the tuning network, from the targets in the [targets] table of sizing/sizes.toml (R_x at 6 MHz at most 43.41 ohm), the block's rows, and .op data of one probe device per group at each of the five corners. It writes every device to the [conveyor] tables of sizing/sizes.toml, the hand model's figures at every corner to [conveyor.hand_model], and the cell to cells/conveyor.spice. Sizing of the tuning network (Conveyor) lists the equations and prints the hand model at every corner.

Each device group has a channel length and a current density I/(W/L), and W follows from its current. The output pair's current is the largest that keeps the hand model's VDD current within 650 uA less 10 % at every corner, because R_x, the DC gain and the lag all improve with it. The package then checks R_x, the DC gain error, the lag, the alpha error and the VDD current against their rows less 10 % at every corner, and Cc against the window between the phase-margin and the lag and alpha limits. It fails when any of them misses.

| Quantity | Hand model, worst corner | Final value | Where the final value comes from |
|---|---|---|---|
| Degeneration | 90 mV / 20 uA = 4.5 kohm | rppd 1/17.245 um | equation; the rppd length from an .op of two lengths at tt |
| Output pair current | 56 uA by design, 49.1 to 50.9 uA running | 38.8 to 44.0 uA running | equation; the hand model's quiescent current is 16 % to 27 % high, because the translinear loops' narrow replicas run off their density |
| VDD current | 589 uA at ff_cold | 562 uA at ff_cold | equation, within 5 % |
| Loop current at tt | 268.4 uA | 251.0 uA | equation, within 7 % (sizing test) |
| R_x at 6 MHz | 29.3 ohm at ss_hot | 39.1 ohm at ss_hot | equation, 25 % low |
| DC gain error at 270 ohm | 0.65 % at ss_hot | 0.63 % at ff_hot | equation |
| Lag at 18 MHz, 1 kohm | 11.4 degrees at ss_hot | 17.2 degrees at ss_hot | equation, without the loop's other poles |
| Alpha error at 5 MHz, 3 kohm | 2.66 % at ff_cold | 2.62 % at ss_hot | equation |
| Cc | window 0.099 to 0.202 pF | 0.195 pF | simulation, inside the window |
| Gate bridge, bias bypass | none | 0.4 pF, 0.6 pF | simulation |
| Cascode bias triode devices | none | W/L at 0.08 and 0.0625 of their diodes | simulation, for headroom at every corner (headroom run) |

The hand model's figures in the second column come from the run of `make sizing` on 2026-12-25. The final values come from the sign-off run below.

## Devices

Every device of the bias and of one loop, with its drain current, gm and saturation margin Vds - Vdsat at tt. The XN loop is identical. The triode devices XPT and XNT have a negative margin by design.

| Cell | Device | Model | Size | Id at tt (uA) | gm at tt (uS) | Vds - Vdsat (mV) |
|---|---|---|---|---|---|---|
| conveyor_bias | XR | sg13_hv_nmos | w=10u l=2u ng=2 | 10.00 | 85.9 | 592 |
| conveyor_bias | XSP | sg13_hv_nmos | w=5u l=2u ng=1 | 5.31 | 44.8 | 2202 |
| conveyor_bias | XDP | sg13_hv_pmos | w=5u l=1u ng=1 | 5.31 | 37.2 | 689 |
| conveyor_bias | XSC | sg13_hv_nmos | w=5u l=2u ng=1 | 5.24 | 44.4 | 1784 |
| conveyor_bias | XPT | sg13_hv_pmos | w=1u l=1.25u ng=1 | 5.24 | 13.5 | -44 |
| conveyor_bias | XPD | sg13_hv_pmos | w=4.5u l=0.45u ng=1 | 5.24 | 50.6 | 753 |
| conveyor_bias | XPC | sg13_hv_pmos | w=5u l=1u ng=1 | 5.37 | 37.5 | 1911 |
| conveyor_bias | XND | sg13_hv_nmos | w=3u l=0.6u ng=1 | 5.37 | 70.0 | 673 |
| conveyor_bias | XNT | sg13_hv_nmos | w=0.5u l=1.6u ng=1 | 5.37 | 15.4 | -68 |
| conveyor_bias | XBP | cap_cmim | w=19.945u l=19.945u | | | |
| conveyor_bias | XBN | cap_cmim | w=19.945u l=19.945u | | | |
| conveyor_bias | XSI | sg13_hv_nmos | w=5u l=2u ng=1 | 5.33 | 45.0 | 2351 |
| conveyor_bias | XDI | sg13_hv_pmos | w=20u l=1u ng=2 | 5.34 | 64.0 | 605 |
| conveyor_bias | XPF | sg13_hv_pmos | w=6u l=1u ng=2 | 6 (design) | | |
| conveyor_bias | XNF | sg13_hv_nmos | w=0.34u l=0.45u ng=1 | 6 (design) | | |
| conveyor_bias | XNO | sg13_hv_nmos | w=0.385u l=0.45u ng=1 | 6 (design) | | |
| conveyor_bias | XSF | sg13_hv_nmos | w=6u l=2u ng=2 | 6 (design) | | |
| conveyor_bias | XPF2 | sg13_hv_pmos | w=0.675u l=0.45u ng=1 | 6 (design) | | |
| conveyor_bias | XPO | sg13_hv_pmos | w=0.925u l=0.4u ng=1 | 6 (design) | | |
| conveyor_loop | XA1, XB1, XA2, XB2, XA3, XB3 | sg13_hv_nmos | w=50u l=0.5u ng=5 | 20.04 | 428.3 | 628 |
| conveyor_loop | XR1, XR2, XR3 | rppd | w=1u l=17.245u | | | |
| conveyor_loop | XTA1 to XTB3 (six) | sg13_hv_nmos | w=20u l=2u ng=4 | 20.04 | 172.1 | 629 |
| conveyor_loop | XQA1 to XQB3 (six) | sg13_hv_nmos | w=10u l=0.45u ng=1 | 20.04 | 280.2 | 1190 |
| conveyor_loop | XFA, XFB | sg13_hv_pmos | w=80u l=1u ng=16 | 83.94 | 585.1 | 168 |
| conveyor_loop | XCA | sg13_hv_pmos | w=18u l=0.45u ng=2 | 23.83 | 215.2 | 386 |
| conveyor_loop | XCB | sg13_hv_pmos | w=18u l=0.45u ng=2 | 23.83 | 215.9 | 528 |
| conveyor_loop | XFP | sg13_hv_pmos | w=1.125u l=0.45u ng=1 | 10.84 | 41.9 | 1096 |
| conveyor_loop | XFN | sg13_hv_nmos | w=0.56u l=0.45u ng=1 | 12.99 | 64.6 | 1170 |
| conveyor_loop | XGG | cap_cmim | w=16.275u l=16.275u | | | |
| conveyor_loop | XDP | sg13_hv_pmos | w=1.125u l=0.45u ng=1 | 4.36 | 25.9 | 1147 |
| conveyor_loop | XDN | sg13_hv_nmos | w=0.56u l=0.45u ng=1 | 19.47 | 76.1 | 1053 |
| conveyor_loop | XCNA | sg13_hv_nmos | w=12u l=0.6u ng=2 | 23.83 | 282.9 | 394 |
| conveyor_loop | XCNB | sg13_hv_nmos | w=12u l=0.6u ng=2 | 23.83 | 281.9 | 313 |
| conveyor_loop | XMA, XMB | sg13_hv_nmos | w=30u l=3u ng=3 | 23.83 | 187.7 | 117 |
| conveyor_loop | XOP, XZP | sg13_hv_pmos | w=8.615u l=0.4u ng=2 | 41.56 | 221.4 | 98 |
| conveyor_loop | XOPC, XZPC | sg13_hv_pmos | w=25.2u l=0.45u ng=3 | 41.56 | 346.9 | 1098 |
| conveyor_loop | XON, XZN | sg13_hv_nmos | w=3.6u l=0.45u ng=1 | 41.52 | 276.7 | 128 |
| conveyor_loop | XONC, XZNC | sg13_hv_nmos | w=12.6u l=0.45u ng=2 | 41.52 | 486.9 | 1118 |
| conveyor_loop | XCC | cap_cmim | w=11.35u l=11.35u | | | |

Made by the devices run (`run.py devices` in the conveyor study) on the cell of 2026-12-25, before the two replica branches moved from 5 uA to 6 uA so that the NMOS floating-source replica XNF is no narrower than the kit's 0.30 um minimum for sg13_hv_nmos (it was 0.28 um). The six replica rows give the new sizes and their design current; the devices run was not repeated on them. The VDD current at tt in the same run is 543.7 uA. The dummy floating source splits its current differently from the A branch's (4.4 and 19.5 uA against 10.8 and 13.0 uA), because the mirror's diode node sits at another voltage than GN. It still carries the whole B-branch current, which is what the mirror needs.

## Results at the five corners

The block's benches ran with `signoff run signoff/conveyor.toml -j 6` on 2026-12-25 (signoff 1.6c, ngspice 45), on the schematic, after the replica branches moved to 6 uA (below). Every row passes at every corner. The worst corner of each row is in bold.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Margin at the worst corner |
|---|---|---|---|---|---|---|---|
| rx_6mhz (ohm) | at most 50 | 26.19 | 25.09 | **38.64** | 19.85 | 32.33 | 23 % (11 % against the sizing's 43.41 ohm) |
| rx_18mhz (ohm) | at most 200 | 79.06 | 74.59 | **123.6** | 57.92 | 100.8 | 38 % |
| gain_dc (%) | at most 1 | 0.2981 | 0.326 | 0.4358 | 0.2666 | **0.5573** | 44 % |
| lag_18mhz (degrees) | at most 20 | 11.88 | 12.22 | **17.18** | 8.915 | 12.94 | 14 % |
| phase_margin (degrees) | at least 45 | 53.32 | 54.92 | 54.94 | **51.51** | 52.15 | 14 % |
| alpha (%) | at most 3 | 2.428 | 2.607 | **2.623** | 2.247 | 2.258 | 13 % |
| offset_x (mV) | within 5 | 0.048 | 0.035 | **0.107** | 0.013 | 0.103 | 98 % |
| current (uA) | at most 650 | 554.3 | 531.7 | 536 | **574.6** | 565.2 | 12 % |

The gain row covers 270 ohm, 11 kohm and 22 kohm, and the phase-margin row 270 ohm to 22 kohm, as the sizing's largest R_M/2 of 22.1 kohm asks. The alpha row takes the complex error |I(Z)/I(X) - 1|, whose quadrature part is the current into Cc and into the other capacitance at X, so it grows by about 0.5 % for every 50 fF that layout adds at X (study, 50 fF at X).

### Crossings

The crossings ran once, outside CI, with `signoff sim signoff/conveyor.toml rx gain loop alpha dc --corner ff_hot --schematic --at vdd=2.97 --at agnd=1.485` and the same with `--corner ss_cold --at vdd=3.63 --at agnd=1.815`, on 2026-12-25, on the cell with 6 uA replica branches. Both meet every row, so neither needs a pending row.

| Row | Limit | ff, 125 C, 2.97 V | ss, -40 C, 3.63 V |
|---|---|---|---|
| rx_6mhz (ohm) | at most 50 | 34.02 | 23.63 |
| rx_18mhz (ohm) | at most 200 | 106.2 | 70.19 |
| gain_dc (%) | at most 1 | 0.590 | 0.308 |
| lag_18mhz (degrees) | at most 20 | 13.41 | 11.79 |
| phase_margin (degrees) | at least 45 | 52.10 | 54.97 |
| alpha (%) | at most 3 | 2.278 | 2.592 |
| offset_x (mV) | within 5 | 0.092 | 0.046 |
| current (uA) | at most 650 | 544.7 | 563.8 |

### Mismatch

The stretch row offset_x_mc misses. Over 30 mismatch samples at tt the signed X offset is 0.19 mV mean and 8.5 mV sigma, so the 3 sigma band is -25.3 to 25.7 mV against 5 mV (sign-off run). The crossings give 26.4 mV and 25.1 mV at 3 sigma on the new cell. B6 depends on it. The section's offset servo (Ammlay architecture, Offset servo) is not built yet. It must null this offset at DC, and with it the Z copies' error current through R_M/2, which is larger at VC_MIN. Without the servo the section misses B6. In the same samples the VDD current at tt spreads from 508 to 600 uA (25.4 uA sigma), mostly through the output pair's quiescent current, whose translinear replicas were 0.28 to 0.77 um wide in that run (0.34 to 0.925 um now; the full sign-off run of the new cell gives the same 3 sigma offset band, and its current spread was not read again). The current row holds the nominal schematic only.

## Study runs

The conveyor study (Conveyor study, in the project's studies) has its own decks. Its corners run (`run.py corners`, 2026-12-25) agrees with the benches within 1.7 ohm on R_x and 1.5 degrees on the phase margin. It also measures the phase margin by double injection at the pair-3 gate, which keeps the gate's load on X, and with the loop opened by 1 MH and 1 F beside a closed XN loop on the same bias, as the loop bench does. The smallest figures over the five corners and the two crossings are 49.97 degrees and 51.01 degrees, both at ff_cold, with one unity crossing at every load.

### Stability with an open X

In the section R_M joins XP to XN, so the common mode of the two loops sees no load at all, which no row holds. In the section run, an earlier sizing that met every row rang at about 450 MHz in this common mode as soon as the triode R_M was added. The stability run (`run.py stability`) therefore measures the gain margin at 22.1 kohm and with X unloaded, with 0, 30 and 60 fF more at each X for R_M and the wiring.

| Corner | Gain margin, 0 fF (dB) | 30 fF (dB) | 60 fF (dB) | Phase margin, 60 fF (degrees) |
|---|---|---|---|---|
| tt | 7.1 | 6.5 | 6.1 | 53.9 |
| ss_cold | 8.2 | 7.3 | 7.1 | 54.4 |
| ss_hot | 6.8 | 5.9 | 5.7 | 56.4 |
| ff_cold | 7.3 | 6.8 | 6.4 | 51.6 |
| ff_hot | 6.1 | 5.5 | 5.3 | 53.8 |

The section run (`run.py section`) places the conveyor with the triode R_M and C = 10 pF, OUT taken at ZN without the buffer, and steps IN by 10 mV at every corner with VC at AGND + 1.06 V, AGND + 1.25 V and VDD. From 0.8 us after the step XP + XN - 2 AGND does not move by the printed 1 uV at any corner and setting, and OUT lies within 0.7 mV of -10 mV. The largest deviation is at ss_cold with VC at AGND + 1.06 V, where R_M is largest and OUT is still settling.

### Input range

The range run (`run.py range`) sweeps Y1 from 0 V to VDD with Y2 and Y3 at AGND, and Y1 = Y2 together, with 1 kohm and 22.1 kohm at each X.

| Figure | Worst over the five corners |
|---|---|
| X with Y1 = Y2 swept from AGND - 0.5 V to AGND + 0.5 V | moves by 0.009 mV |
| V(XP) follows Y1 - AGND within 1 %, 1 kohm | -0.225 V to +0.190 V |
| V(XN) follows -(Y1 - AGND) within 1 %, 1 kohm | -0.170 V to +0.180 V |
| Phase reversal, Y1 from 0 V to VDD | none: XP only rises and XN only falls at every corner and load |

The pairs keep working over AGND plus or minus 0.5 V as a common mode. The difference that one pair can take before its current is fully steered is about 0.2 V, so a single Y moved by more than that no longer reaches X within 1 %. In the section each pair sees at most the input's amplitude, 50 mV for the B3 condition. The XN loop's range is the narrower one because its pairs 1 and 3 sit at common modes AGND + d/2 and AGND - d/2, while the XP loop's two pairs share theirs.

### Headroom

The headroom run (`run.py headroom`) finds the smallest saturation margin Vds - Vdsat at 61 mV (the output PMOS XOP at ss, -40 C, 3.63 V), 67 mV (the mirror at ss_cold) and 81 mV (the B cascode XCNB at ff_hot). Every other device has more.

### Design alternatives

The variants run (`variants.py`) changes one thing at a time from the sized cell and repeats the corners run at the five corners.

| Variant | Worst phase margin (degrees) | Gain margin, open X, 60 fF (dB) | Worst alpha error (%) | Worst R_x at 6 MHz (ohm) |
|---|---|---|---|---|
| the sized cell | 49.97 | 5.3 | 2.63 | 37.4 |
| no bias bypass | 59.8 | -5.5 | 2.63 | 41.0 |
| no gate bridge | 47.2 | 8.9 | 2.63 | 37.4 |
| Cc through a 1/0.45 um triode NMOS | 53.9 | -3.0 | 2.63 | 37.3 |
| 0.1 pF into NA and 0.1 pF into the fold node | 41.4 | 9.9 | 2.64 | 35.8 |
| Cc = 0.3 pF | 56.4 | 4.5 | 3.73 | 37.6 |
| Cc = 0.17 pF | 48.1 | 5.5 | 2.36 | 37.3 |
| 3 kohm degeneration | 49.1 | 3.9 | 2.65 | 31.1 |
| mirror 20/2 um | 47.5 | 7.2 | 2.62 | 37.7 |

## Limits

- The gain margin with X unloaded is 6.0 dB (ff_hot) to 8.3 dB (ss_cold), and 5.1 dB at ff_hot with 60 fF more at X (stability run on the cell with 6 uA replica branches). It stays positive at every corner with 60 fF more at X, and the section's step settles, but layout capacitance at NA and at the gates lowers it further, so the extracted cell must be run through the stability and section runs again.
- The alpha row keeps 12 % margin on the schematic. Every 50 fF at X costs about 0.5 %, so X's wiring to R_M must stay short.
- R_x at 6 MHz is 39.07 ohm at ss_hot, 10 % below the sizing's 43.41 ohm, and the hand model reads it 25 % low.
- The hand model overestimates the output pair's quiescent current by 16 % to 27 %, so the package leaves about 29 uA of the current budget unused at ff_cold.
- The mismatch offset and the quiescent current's spread under mismatch are listed under Mismatch. Neither is a binding row.
