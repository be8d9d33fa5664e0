# W buffer

The W buffer copies the conveyor's Zn node to the section's output (Ammlay architecture, W buffer). It is a class-AB follower pair inside the loop of an error amplifier, so its gain is set by the loop and not by the followers' body effect. You get its schematic as the subcircuit `wbuffer` in cells/wbuffer.spice, which the sizing package writes from its template when you run `make sizing`. Do not edit the cell, because `make sizing-check` fails when it differs from a fresh sizing.

Every device is a kit device: sg13_hv_nmos, sg13_hv_pmos and cap_cmim. The bulk of every NMOS is VSS. The output PMOS has its N-well on OUT and the stack PMOS has its N-well on its own source M, and the netlist shows each as that device's bulk terminal, so the layout needs two N-wells of their own besides the one on VDD.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 2.97 V to 3.63 V and 0 V; VSS is also the bulk of every NMOS |
| ZN | input | the conveyor's Zn node, which carries the section's capacitor; gates and capacitors only, no DC current |
| OUT | output | the buffered copy of ZN, from no load to 5 pF |
| IBIAS | input | a 10 uA current that an external source pushes into the pin from VDD; every bias comes from it |

## Design

| Part | Devices | Role |
|---|---|---|
| Reference and bias | XR takes IBIAS; XSB, XPB give VBP; XSC, XPC give VCI | NMOS mirrors at L = 2 um copy the reference, and two 5 uA branches set the PMOS sources' gate and the input cascodes' gate |
| Error amplifier | XIN (gate ZN) and XFB (gate OUT), cascodes XCA, XCB on VCI, tail XT, PMOS mirror XMA, XMB | compares ZN with OUT and drives GN, the NMOS follower's gate; XFB is the only device whose gate is on OUT |
| Class-AB stack | XF feeds GN from VBP, diode XDN from GN to M, diode XDP from M to GP, XK sinks GP | sets the followers' quiescent current by a translinear loop |
| Follower pair | XON (NMOS, drain VDD) and XOP (PMOS, drain VSS, N-well on OUT) | drive OUT |
| Feedforward capacitor | XCF, 1.4 pF from ZN to GN | the loop's dominant-pole capacitor and a fast path for the signal onto the follower gates |
| Gate bridge | XGG, 0.2 pF from GN to GP | ties the PMOS follower's gate to GN at high frequency |

### Loop and feedforward

The amplifier's output current charges the capacitance at the follower gates, and the follower pair copies the gates to OUT with a gain A of about 0.91, so the loop crosses unity near A gm/(2 pi C_G), 38 MHz at ss_hot to 69 MHz at ff_cold in the hand model, where C_G is the gates' capacitance with ZN held. Because XCF returns to ZN and not to VSS, ZN also drives the gates directly through it. OUT/ZN is then (T + F)/(1 + T), where F carries ZN onto the gates through XCF. At low frequency the loop's gain sets OUT = ZN, and above the crossover F keeps |OUT/ZN| near A C_f/C_G instead of letting it fall with the loop. This is why the lag at 5 MHz stays below 2 degrees, while a plain dominant-pole loop would need a 95 MHz closed-loop bandwidth for 3 degrees.

The price is a narrow window. A larger XCF raises the high-frequency gain but lowers the crossover, and with 5 pF at OUT the follower pair's own pole (160 MHz to 250 MHz) and the feedforward zero lift |OUT/ZN| above 1 near 50 MHz to 80 MHz. The slow hot corner binds gamma_min, where the pair's gm is lowest and cap_wcs makes XCF 10 % larger, and the fast corners bind gamma_max and the phase margin, where the gm is highest and cap_bcs makes XCF 10 % smaller.

The bridge XGG matters because GP is driven from GN only through the stack's two diodes, whose series conductance is about 46 uS at tt. Without the bridge the PMOS follower's gate lags GN near the crossover, the overshoot at ff_hot rises from 7.8 % to 9.9 % and gamma_max reaches 1.056 (variants run). A larger bridge adds more of GP's capacitance to C_G and lowers gamma_min at ss_hot (variants run), so the bridge is kept small.

The input pair is cascoded so that both input devices see the same drain voltage whatever GN does, and so that GN sees the cascode's output resistance rather than the input device's.

### Class-AB stack

XF feeds 7.5 uA into GN, which flows through the diode XDN, the node M and the diode XDP into GP, where XK sinks it. The loop XON, XOP, XDN, XDP then holds Vgs(XDN) + Vsg(XDP) = Vgs(XON) + Vsg(XOP). XON and XOP are 41 repeated fingers of XDN and XDP, so the ratio is a finger count and the layout can interdigitate the units. M sits within about 10 mV of OUT, so XDN sees the body bias of XON, which a replica with its source elsewhere would not see (Design review of the all-pass plan, finding 3). The followers run at higher drain voltage than their diodes, so they carry more than 41 times the stack current: about 357 uA at tt instead of 307.5 uA.

### Headroom and input range

At ss and 2.97 V the NMOS follower's gate sits at about ZN + 1.05 V, so XF and XMB have only about 0.45 V with ZN at AGND. They leave saturation when ZN rises by about 0.25 V at the slow corners (headroom run), and from there the loop gain falls. The follow run gives the range over which |OUT - ZN| stays within 10 mV at DC.

| Corner | ZN - AGND for \|OUT - ZN\| within 10 mV (V) |
|---|---|
| tt | -0.600 to +0.495 |
| ss_cold | -0.600 to +0.310 |
| ss_hot | -0.600 to +0.285 |
| ff_cold | -0.600 to +0.600 |
| ff_hot | -0.600 to +0.600 |
| ff, 125 C, 2.97 V | -0.600 to +0.425 |
| ss, -40 C, 3.63 V | -0.600 to +0.565 |

The sweep covers plus or minus 0.6 V, so -0.600 V means that the low end was not reached. The range does not reach AGND + 0.5 V at the slow corners at 2.97 V (Limits).

## Sizing

The package sizes the buffer after the tuning network, from the gamma target of 0.9495 in the [targets] table of sizing/sizes.toml, the block's rows, and .op data of one probe device per group at each of the five corners. It writes every device to the [wbuffer] tables of sizing/sizes.toml, the hand model's figures at every corner to [wbuffer.hand_model], and the cell to cells/wbuffer.spice. Sizing of the tuning network (W buffer) lists the equations and prints the hand model at every corner.

Each device group has a channel length and a current density I/(W/L), and W follows from its current. The follower pair's stack ratio is the largest that keeps the hand model's VDD current within 540 uA less 10 % at every corner, because the output pole, the phase margin and |Zout| all improve with it. The package then checks the smallest |OUT/ZN|, the lag, |Zout|, the VDD current, the overshoot and the phase margin of the hand model against their rows at every corner, the chosen tail against the tail that the model's gamma needs, the ratio against the ratio that |Zout| needs, and the feedforward capacitor against the model's window. It fails when any of them misses.

| Quantity | Hand model, worst corner | Final value | Where the final value comes from |
|---|---|---|---|
| Stack ratio | 41 from the current budget, 24 from \|Zout\| alone | 41 | equation |
| Follower current | 307.5 uA by design, 337.5 uA (ss_hot) to 390.6 uA (ff_cold) running | 356.7 uA at tt | equation; the translinear factor exp((ln f_n/g_n + ln f_p/g_p)/(1/g_n + 1/g_p)) |
| VDD current | 487 uA at ff_cold | 485.0 uA at ff_cold | equation, within 1 % |
| \|Zout\| to 10 MHz | 47.5 ohm at ss_hot | 52.3 ohm at ss_hot | equation, 9 % low |
| Tail | 51 uA for the model's gamma of 0.9495 | 67 uA | simulation; the model reads gamma_min about 0.01 high at ss_hot |
| Smallest \|OUT/ZN\| to 18 MHz | 0.9670 at ss_hot | 0.9570 at ss_hot | equation with the chosen tail |
| Largest \|OUT/ZN\| to 100 MHz | 1.0600 at ff_cold | 1.0422 at ff_hot | equation, 0.01 to 0.02 high, so not held to the row |
| Lag at 5 MHz | 1.53 degrees at ss_hot | 1.89 degrees at ss_hot | equation |
| Phase margin | 65.8 degrees at ff_cold | 66.1 degrees at ff_hot | equation |
| Overshoot with 5 pF | 7.6 % at ff_hot | 7.7 % at ff_hot | equation |
| Feedforward capacitor | window 1.20 pF to 2.08 pF | 1.40 pF, a 30.495 um square | simulation, inside the window |
| Gate bridge | none, the model holds GP to GN | 0.2 pF, an 11.495 um square | simulation (variants run) |
| Input pair | | 54.44/0.65 um | simulation; L = 0.5 um met every row but missed the offset stretch row (10.4 mV at 3 sigma) |

The hand model's figures in the second column come from the run of `make sizing` on 2026-12-25. The final values come from the sign-off run below, and the follower current at tt from the devices run.

The hand model ties GP to GN at every frequency, so its high-frequency gain with no load is higher than the schematic's. It therefore reads the peaking with 5 pF high and gamma_min at 18 MHz slightly high. The sizing test compares the model's |Zout| at 10 MHz and its VDD current at tt with ngspice on the generated cell: 27.9 ohm predicted against 29.7 ohm simulated, and 454.1 uA against 451.8 uA.

## Devices

Every device with its drain current, gm and saturation margin Vds - Vdsat at tt, with ZN at AGND and no load. Made by the devices run (`run.py devices` in the W buffer study) on the cell of 2026-12-25. The VDD current at tt in the same run is 451.8 uA and OUT - ZN is 0.52 mV.

| Device | Model | W (um) | L (um) | Fingers | Id at tt (uA) | gm at tt (uS) | Vds - Vdsat (mV) |
|---|---|---|---|---|---|---|---|
| XR | sg13_hv_nmos | 10 | 2 | 1 | 10.00 | 86.1 | 591 |
| XSB | sg13_hv_nmos | 5 | 2 | 1 | 5.29 | 44.7 | 2183 |
| XPB | sg13_hv_pmos | 10 | 2 | 1 | 5.29 | 36.0 | 705 |
| XSC | sg13_hv_nmos | 5 | 2 | 1 | 5.31 | 44.9 | 2352 |
| XPC | sg13_hv_pmos | 20 | 1 | 2 | 5.32 | 63.9 | 604 |
| XT | sg13_hv_nmos | 67 | 2 | 7 | 66.95 | 576.6 | 582 |
| XIN | sg13_hv_nmos | 54.44 | 0.65 | 6 | 33.31 | 574.9 | 634 |
| XFB | sg13_hv_nmos | 54.44 | 0.65 | 6 | 33.64 | 578.7 | 636 |
| XCA | sg13_hv_nmos | 10.77 | 0.45 | 2 | 33.31 | 409.1 | 793 |
| XCB | sg13_hv_nmos | 10.77 | 0.45 | 2 | 33.64 | 412.2 | 899 |
| XMA | sg13_hv_pmos | 46.9 | 0.7 | 5 | 33.31 | 320.1 | 626 |
| XMB | sg13_hv_pmos | 46.9 | 0.7 | 5 | 33.22 | 319.3 | 518 |
| XF | sg13_hv_pmos | 15 | 2 | 2 | 7.94 | 54.1 | 472 |
| XDN | sg13_hv_nmos | 3.555 | 0.45 | 1 | 7.53 | 112.3 | 829 |
| XDP | sg13_hv_pmos | 7.85 | 0.45 | 1 | 7.53 | 77.1 | 588 |
| XK | sg13_hv_nmos | 7.5 | 2 | 1 | 7.53 | 64.7 | 691 |
| XON | sg13_hv_nmos | 145.755 | 0.45 | 41 | 356.71 | 5089.7 | 1498 |
| XOP | sg13_hv_pmos | 321.85 | 0.45 | 41 | 356.71 | 3478.4 | 1484 |
| XGG | cap_cmim | 11.495 | 11.495 | | | | |
| XCF | cap_cmim | 30.495 | 30.495 | | | | |

XF carries 0.4 uA more than XK. The pair makes up the difference, which is part of the offset at tt.

## Results at the five corners

The block's benches ran with `signoff run signoff/wbuffer.toml --only spec -j 2` on 2026-12-25 (signoff 1.6c, ngspice 45), on the schematic. Every row passes at every corner, and the stretch row passes too. The worst corner of each row is in bold. The margin column takes the gamma rows' margin on their distance from 1 (0.05).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Margin at the worst corner |
|---|---|---|---|---|---|---|---|
| gamma_min | at least 0.95 | 0.9782 | 0.9768 | **0.9570** | 0.9871 | 0.9753 | 14 % of 0.05 |
| gamma_max | at most 1.05 | 1.0253 | 1.0093 | 1.0105 | 1.0354 | **1.0422** | 16 % of 0.05 |
| lag_5mhz (degrees) | at most 3 | 1.345 | 1.317 | **1.889** | 1.042 | 1.498 | 37 % |
| zout (ohm) | at most 80 | 29.67 | 26.09 | **52.27** | 18.64 | 38.58 | 35 % |
| iq (uA) | at most 540 | 451.8 | 430.4 | 429.0 | **485.0** | 467.8 | 10 % |
| overshoot (%) | at most 10 | 6.18 | 4.63 | 4.64 | 7.26 | **7.65** | 23 % |
| phase_margin (degrees) | at least 60 | 68.39 | 70.73 | 70.69 | 66.41 | **66.08** | 10 % |
| startup (mV) | at most 10 | 0.529 | 0.149 | 0.163 | 1.070 | **1.408** | 86 % |

The offset stretch row, over 30 mismatch samples at tt, gives -6.42 mV to +7.14 mV at 3 sigma against plus or minus 10 mV (mean 0.36 mV, sigma 2.22 mV). Every phase-margin figure comes from a return ratio with exactly one unity crossing.

With ZN at AGND the buffer's own offset is -0.15 mV to +1.39 mV without mismatch, largest at ff_hot. The start-up row reads the same figure, because OUT has settled well within 1 us of ZN's release.

## Crossings

The crossings ran once, outside CI, with `signoff sim signoff/wbuffer.toml gain zout dc step startup loop --corner ff_hot --schematic --at vdd=2.97 --at agnd=1.485 -j 2 --samples 0` and the same with `--corner ss_cold --at vdd=3.63 --at agnd=1.815`, on 2026-12-25. The two passive corners that the specification's corners do not pair with these processes come from the W buffer study's crossings configuration (studies/wbuffer/crossings.toml), which adds ff at 125 C with cap_wcs and res_wcs and ss at -40 C with cap_bcs and res_bcs to the block's configuration: `signoff sim studies/wbuffer/crossings.toml gain zout dc step startup loop --corner ff_hot_wcs --schematic --at vdd=2.97 --at agnd=1.485 -j 2 --samples 0` and `--corner ss_cold_bcs --at vdd=3.63 --at agnd=1.815`. Every crossing meets every row, so none needs a pending row. The offset row was not run at the crossings.

| Row | Limit | ff, 125 C, 2.97 V, bcs | ff, 125 C, 2.97 V, wcs | ss, -40 C, 3.63 V, wcs | ss, -40 C, 3.63 V, bcs |
|---|---|---|---|---|---|
| gamma_min | at least 0.95 | 0.9696 | 0.9600 | 0.9790 | 0.9842 |
| gamma_max | at most 1.05 | 1.0301 | 1.0088 | 1.0085 | 1.0287 |
| lag_5mhz (degrees) | at most 3 | 1.650 | 1.828 | 1.252 | 1.130 |
| zout (ohm) | at most 80 | 42.70 | 48.81 | 24.42 | 21.31 |
| iq (uA) | at most 540 | 440.1 | 440.1 | 460.4 | 460.4 |
| overshoot (%) | at most 10 | 6.75 | 4.19 | 4.11 | 6.63 |
| phase_margin (degrees) | at least 60 | 67.57 | 71.24 | 71.58 | 67.97 |
| startup (mV) | at most 10 | 0.641 | 0.651 | 0.592 | 0.579 |

## Study runs

The W buffer study (W buffer study, in the project's studies) has its own decks. Its corners run (`run.py corners`, 2026-12-25) agrees with the sign-off benches within 0.001 on gamma, 0.01 ohm on |Zout| and 1.1 degrees on the phase margin at the five corners, and meets every row at the five corners and at the same four crossings as above.

### Input capacitance

The corners run also measures the current that the buffer draws from ZN at 5 MHz. Because GN moves by more than ZN (1/A), XCF returns more current than the input pair's gates draw, and ZN sees -0.14 pF (ff_cold) to -0.21 pF (ss_hot), with no load and with 5 pF alike. Against the section's 10 pF this is -1.4 % to -2.1 % of C, which the A1 budget's share for C must hold.

### Design alternatives

The variants run (`run.py variants`) changes one thing at a time from the sized cell and repeats the quick rows at ss_hot, ff_cold and ff_hot.

| Variant | Smallest gamma_min | Largest gamma_max | Largest overshoot (%) | Smallest phase margin (degrees) |
|---|---|---|---|---|
| the sized cell | 0.957 | 1.042 | 7.84 | 65.5 |
| no bridge | 0.963 | 1.056 | 9.90 | 64.0 |
| bridge 0.4 pF | 0.956 | 1.038 | 7.06 | 66.1 |
| feedforward 1.30 pF | 0.961 | 1.053 | 8.83 | 64.0 |
| feedforward 1.50 pF | 0.953 | 1.033 | 6.94 | 66.9 |
| tail 6 uA less | 0.952 | 1.032 | 6.84 | 66.4 |
| tail 6 uA more | 0.961 | 1.052 | 8.76 | 64.6 |

### Layout capacitance at the follower gates

The capacitance run (`run.py capacitance`) adds the same capacitance from GN and from GP to VSS, as wiring would.

| Added at each gate | Smallest gamma_min (ss_hot) | Largest gamma_max | Largest lag at 5 MHz (degrees) | Smallest phase margin (degrees) |
|---|---|---|---|---|
| 0 fF | 0.957 | 1.042 | 1.89 | 65.5 |
| 25 fF | 0.952 | 1.023 | 2.13 | 66.9 |
| 50 fF | 0.948 | 1.011 | 2.37 | 67.0 |
| 100 fF | 0.937 | 1.003 | 2.84 | 68.4 |

Capacitance at the gates lowers the high-frequency gain, so gamma_min at ss_hot fails from about 40 fF at each gate. The extracted cell must be run through the same rows, and the tail or XCF moved back inside the window if the wiring adds more.

### Mismatch

Over 30 mismatch samples the offset is 0.36 mV mean and 2.22 mV sigma at tt (sign-off run). In the same samples the VDD current spreads from 408 uA to 478 uA (16.8 uA sigma), mostly through the follower pair's quiescent current, whose stack diodes XDN and XDP are 1.6 um2 and 3.5 um2. At ff_cold, 30 samples (`signoff sim signoff/wbuffer.toml dc --corner ff_cold --schematic -j 2 --samples 30`, 2026-12-25) give 430 uA to 517 uA, 22.4 uA sigma around the nominal 485 uA, so 3 sigma reaches about 552 uA. The iq row holds the nominal schematic only.

## Limits

- The DC follow range reaches AGND + 0.285 V at ss_hot and AGND + 0.310 V at ss_cold, not AGND + 0.5 V, because the NMOS follower's gate then meets VDD less the saturation voltage of XF and XMB. The low end reaches AGND - 0.6 V at every corner.
- gamma_min keeps 14 % of its 0.05 window at ss_hot and fails with about 40 fF more at each follower gate, so the layout's wiring at GN and GP must be extracted and held below that, or the tail and XCF re-centred.
- The iq and phase-margin rows keep 10 % margin on the schematic, at ff_cold and ff_hot.
- Under mismatch the VDD current at ff_cold reaches about 552 uA at 3 sigma, above the 540 uA row, which is held on the nominal schematic only. Larger stack diodes would cut the spread at the cost of stack current.
- ZN sees -0.14 pF to -0.21 pF at 5 MHz, 1.4 % to 2.1 % of the section's C.
- The hand model reads gamma_min up to 0.01 high at ss_hot and the peaking with 5 pF 0.01 to 0.02 high, because it holds GP to GN at every frequency, so the tail and the gate bridge come from simulation.
