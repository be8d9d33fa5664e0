# Second review, cases 2 to 4

This study checks cases 2, 3 and 4 of the second review of the all-pass architecture. It uses small test circuits with the kit's sg13_hv_nmos model, ideal sources and behavioural stand-ins, because the conveyor and the W buffer are not built yet. Nothing here is a signed-off block.

Every figure below was made by `./run.sh` in this folder with ngspice 45, one thread, in batch mode. The script runs `case2.py`, `case3.py` and `case4.py` one after the other. Each prints its tables, and run.sh also writes them to /tmp/second-review/case2.txt, case3.txt and case4.txt. A whole run takes about 30 s. Waveforms stay in /tmp/second-review.

## Case 2, one tail for the three DD pairs

### What was run

`case2_dd.cir` is the section with both X loops built from real input devices. Each loop is a three-input DD stage of six sg13_hv_nmos devices, W/L = 2/1 um, at 10 uA each (20 uA per pair). The stage has either one 60 uA tail for all six devices or three 20 uA tails, one per pair. The drains are held at 2.5 V by ideal sources that sense the currents, which is an ideal mirror load. The current difference is integrated on 10 fF (about 1 GHz loop unity gain) and copied to X by an ideal buffer. The pairs are connected as in the conveyor table of the Ammlay architecture, so XP follows Y1 - Y2 + Y3 and XN follows its negative. R_M is an ideal 6.366 kohm and C is 10 pF, so f0 = 5 MHz. The R_M current is copied into ZN by an ideal source, OUT is an ideal copy of ZN, and Y3 = OUT. IN is a 50 mV peak sine about AGND. The model corner is tt at 27 C and 3.3 V.

The FFT is a numpy FFT of a 10 us window after 2 us of settling, linearized to 200 points per cycle, which holds a whole number of cycles at every test frequency. A run with 4 us of settling gave the same HD2 at 1 MHz (7.950 %).

The study simulates both loops, not the XP loop alone. The square-law term that each loop adds is different. The XP loop adds -v_in v_out/Vov, whose second harmonic does not depend on the phase between v_in and v_out. The XN loop adds -(v_in^2 + v_out^2 + v_in v_out)/Vov. The capacitor sees only the current through R_M, that is V(XP) - V(XN), where the product terms cancel and (v_in^2 + v_out^2)/Vov is left, as the claim states. The XP loop alone therefore shows about 7 % HD2 at 5 MHz as well, where OUT shows almost none.

### Hand estimate

The added voltage d = (v_in^2 + v_out^2)/Vov drives OUT through -(d/2)/(1 + s/w0). With v_out = |T| A cos(wt + phi) and |T| = 1, the second harmonic at OUT is

    HD2 = (A / (2 Vov)) |cos phi| / |1 + j 2f/f0|,   phi = 180 deg - 2 atan(f/f0)

At 5 MHz phi is 90 degrees and HD2 is zero. At 1 MHz phi is 157.4 degrees, |cos phi| is 0.923 and |1 + j0.4| is 1.077. With A = 50 mV this gives 7.14 % for Vov = 0.3 V. For a real device the Vov in this formula is gm/(dgm/dVgs). `case2_device.cir` measures 0.274 V for the input device at its bias (source at 0.600 V, 2 I/gm = 0.307 V), which gives 7.82 %.

### Results

| f (MHz) | Tails | OUT HD2 (%) | OUT HD3 (%) | OUT THD to H9 (%) | OUT H1 (mV) | OUT DC shift (mV) | XP HD2 (%) | XP - XN HD2 (%) | Hand HD2, Vov = 0.274 V (%) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | one shared | 7.950 | 0.626 | 7.975 | 51.22 | -4.72 | 9.100 | 8.218 | 7.82 |
| 1 | three separate | 0.012 | 0.103 | 0.103 | 50.01 | -0.01 | 0.013 | 0.012 | 0 |
| 2 | one shared | 5.221 | 0.340 | 5.232 | 51.03 | -4.69 | 8.321 | 5.688 | 5.16 |
| 2 | three separate | 0.008 | 0.145 | 0.145 | 50.06 | -0.01 | 0.012 | 0.008 | 0 |
| 5 | one shared | 0.049 | 0.321 | 0.324 | 50.68 | -4.69 | 6.721 | 0.069 | 0 |
| 5 | three separate | 0.003 | 0.138 | 0.138 | 50.24 | -0.01 | 0.010 | 0.004 | 0 |
| 10 | one shared | 1.470 | 0.392 | 1.522 | 50.56 | -4.86 | 5.742 | 3.226 | 1.33 |
| 10 | three separate | 0.002 | 0.093 | 0.093 | 50.39 | -0.01 | 0.009 | 0.004 | 0 |

Made by `./run.sh` (`python3 case2.py`). The full table, with XN and the common mode of XP and XN, is in /tmp/second-review/case2.txt.

### Verdict

The case holds. With one shared tail, HD2 at OUT is 7.95 % at 1 MHz and 5.2 % at 2 MHz, while the B3 condition (5 MHz with f0 = 5 MHz) gives 0.049 % HD2 and 0.32 % THD, which passes the 1 % limit. With three separate tails, HD2 stays below 0.013 % at every frequency tried. The hand estimate agrees with the simulation within 0.2 points of HD2 when Vov is taken as gm/(dgm/dVgs).

The shared tail also moves OUT by -4.7 mV at DC whenever a 50 mV signal is present, and raises the fundamental at 1 MHz by 2.4 % (51.22 mV against 50.01 mV).

This study used ideal tails, an ideal load, an ideal R_M and only the tt corner. It did not include the finite output resistance of real tails, the cascoded PMOS load or the second stage. It also did not include the triode R_M. With the shared tail, the common mode of XP and XN carries a 4.8 mV second harmonic at 5 MHz, which moves the mean channel potential of R_M that the architecture takes as fixed. Its effect on a triode R_M was not simulated.

### What the fix should state

Each of the three pairs in each DD stage has its own tail, three matched tails per loop from one mirror, and the three-input DD pair primitive is described that way instead of "tail shared". The total tail current does not change. Because the locked B3 row tests only at f0, where this term vanishes, the project adds a design check of HD2 at OUT at 1 MHz with VC set for f0 = 5 MHz. If that check looks inside the conveyor, it measures V(XP) - V(XN), not XP alone.

## Case 3, output impedance against VC

### Hand check

With IN held at AGND and a test current into OUT, the ZN node gives v_zn = -(w0/s) v_out. OUT = gamma v_zn + Z_buffer i, so Z = Z_buffer s/(s + gamma w0). The magnitude is the product of |Z_buffer| and |s/(s + gamma w0)|, so it does not depend on the phase of Z_buffer. At 10 MHz with gamma = 1, |s/(s + w0)| = 10/sqrt(10^2 + f0^2), with f0 in MHz.

| f0 (MHz) | \|s/(s+w0)\| at 10 MHz | \|Z\| for a 140 ohm buffer (ohm) |
|---|---|---|
| 10.9 | 0.676 | 94.6 |
| 5.0 | 0.894 | 125.2 |
| 1.3 | 0.992 | 138.8 |
| 32.78 | 0.292 | 40.9 |

### Simulation

`case3_zout.cir` is a behavioural loop. The X terminals are VCVS copies of Y1 + Y3 and of its negative, R_M is a resistor chosen for each f0 with C = 10 pF, an ideal CCCS copies the R_M current into ZN, and the W buffer is a unity VCVS behind its output impedance. The deck first checks T(s) with IN driven (T = -1.0000 at 1 kHz, and the phase of OUT/IN falls through +90 degrees at the set f0), then drives a 1 A AC current into OUT from 1 kHz to 10 MHz. The buffer was tried as 140 ohm and as 20 ohm in series with 2.205 uH, which is also 140 ohm at 10 MHz.

| Setting | f0 (MHz) | Buffer | \|Z\| at 10 MHz (ohm) | Largest \|Z\| to 10 MHz (ohm) |
|---|---|---|---|---|
| ss -40 C 2.97 V, VC = VDD | 10.90 | 140 ohm | 94.6 | 94.6 |
| VC set for f0 = 5 MHz | 5.00 | 140 ohm | 125.2 | 125.2 |
| ss -40 C 2.97 V, VC = VC_MIN | 1.30 | 140 ohm | 138.8 | 138.8 |
| ff -40 C 3.63 V, VC = VDD | 32.78 | 140 ohm | 40.9 | 40.9 |
| ss -40 C 2.97 V, VC = VDD | 10.90 | 20 ohm + 2.205 uH | 94.6 | 94.6 |
| VC set for f0 = 5 MHz | 5.00 | 20 ohm + 2.205 uH | 125.2 | 125.2 |
| ss -40 C 2.97 V, VC = VC_MIN | 1.30 | 20 ohm + 2.205 uH | 138.8 | 138.8 |
| ff -40 C 3.63 V, VC = VDD | 32.78 | 20 ohm + 2.205 uH | 40.8 | 40.8 |

Made by `./run.sh` (`python3 case3.py`). The f0 values 10.9 and 1.3 MHz are the ss cold corner. The case 4 run below gives 10.91 MHz at VC = VDD and 1.28 MHz at VC_MIN there with cap_wcs, and 32.78 MHz at ff cold and VC = VDD.

### Verdict

The case holds. The simulation matches the formula within 0.1 ohm for both buffer models, and the largest |Z| below 10 MHz is at 10 MHz in every run. Neither the zout bench nor the B4 row names a VC. A buffer of 140 ohm reads 94.6 ohm at VC = VDD in the corner where the architecture sizes it (ss cold), and 40.9 ohm at ff cold, so it passes B4 there and fails it at VC_MIN (138.8 ohm).

The behavioural loop has ideal conveyor gains and gamma = 1. With gamma below 1 the factor becomes s/(s + gamma w0), which was derived and not simulated.

### What the fix should state

The zout bench runs at VC = VC_MIN, where f0 is lowest and |Z| is largest, or sweeps VC over its range and reports the largest |Z|. The W buffer is then sized so that its own output impedance meets about 100 ohm at 10 MHz at ss cold, because at f0 = 1.28 MHz the loop lowers it by only 0.8 %. The planted output-pair fault runs under the same VC, so that it cannot pass at a high VC.

## Case 4, fast devices at low supply

### What was run

`case4_rm.cir` biases one sg13_hv_nmos, W = 12 um, L = 2 um, ng = 1, with source and drain at AGND = VDD/2, bulk at 0 V and gate at AGND + 1.10 V (VC_MIN) or at VDD. R_M is taken both as 1/gds from .op and as the slope of a dc sweep of the drain 10 mV either side of AGND. The two agree within 0.2 %. f0 = 2/(2 pi R_M C), with C = 10 pF at tt, 9 pF for ff (cap_bcs) and 11 pF for ss (cap_wcs). The ss rows are for reference and for case 3.

| Process | Temp (C) | VDD (V) | VC | Vth (V) | R_M (kohm) | C (pF) | f0 (MHz) |
|---|---|---|---|---|---|---|---|
| tt | 27 | 3.30 | VC_MIN | 0.970 | 13.80 | 10.0 | 2.31 |
| tt | 27 | 3.30 | VDD | 0.976 | 1.96 | 10.0 | 16.24 |
| ff | -40 | 2.97 | VC_MIN | 0.914 | 7.55 | 9.0 | 4.68 |
| ff | -40 | 2.97 | VDD | 0.918 | 1.75 | 9.0 | 20.25 |
| ff | 125 | 2.97 | VC_MIN | 0.822 | 7.35 | 9.0 | 4.81 |
| ff | 125 | 2.97 | VDD | 0.825 | 2.73 | 9.0 | 12.95 |
| ff | -40 | 3.63 | VC_MIN | 0.973 | 12.08 | 9.0 | 2.93 |
| ff | -40 | 3.63 | VDD | 0.981 | 1.08 | 9.0 | 32.78 |
| ff | 125 | 3.63 | VC_MIN | 0.883 | 9.88 | 9.0 | 3.58 |
| ff | 125 | 3.63 | VDD | 0.891 | 1.91 | 9.0 | 18.47 |
| ss | -40 | 2.97 | VC_MIN | 1.025 | 22.60 | 11.0 | 1.28 |
| ss | -40 | 2.97 | VDD | 1.029 | 2.65 | 11.0 | 10.91 |
| ss | 125 | 2.97 | VC_MIN | 0.930 | 13.77 | 11.0 | 2.10 |
| ss | 125 | 2.97 | VDD | 0.934 | 3.78 | 11.0 | 7.66 |

Made by `./run.sh` (`python3 case4.py`). R_M is the sweep value. The .op value is in /tmp/second-review/case4.txt.

### Verdict

The case holds. On a fast die at 2.97 V, f0 at VC_MIN is 4.68 MHz at -40 C and 4.81 MHz at 125 C, above the 4 MHz limit of B1_low. At 3.63 V it is 2.93 MHz and 3.58 MHz. The lower supply puts the source of R_M 165 mV lower, which lowers Vth by about 60 mV, so the same VC - AGND gives more gate drive. Over the five corners of the limits file, f0 at VC_MIN is 1.28 to 3.58 MHz, as the architecture's section Numbers that set the design gives, because the ff corners there run only at 3.63 V. Sign-off would therefore pass while a fast die at 2.97 V, inside the supply range of the pin table, misses B1_low.

### Where VC_MIN must go

The script also searched VC - AGND for a given f0 on ff at 2.97 V, and then ran every corner at the rounded-down result.

| Target f0 (MHz) | VC - AGND, ff -40 C 2.97 V (V) | VC - AGND, ff 125 C 2.97 V (V) |
|---|---|---|
| 4.0 | 1.077 | 1.057 |
| 3.6 | 1.064 | 1.035 |

| Corner | R_M at AGND + 1.05 V (kohm) | f0 at AGND + 1.05 V (MHz) | R_M at AGND + 1.03 V (kohm) | f0 at AGND + 1.03 V (MHz) |
|---|---|---|---|---|
| tt 27 C 3.30 V | 21.9 | 1.45 | 27.6 | 1.15 |
| ff -40 C 2.97 V | 11.0 | 3.22 | 13.1 | 2.70 |
| ff 125 C 2.97 V | 9.1 | 3.87 | 10.1 | 3.51 |
| ff -40 C 3.63 V | 20.5 | 1.72 | 27.0 | 1.31 |
| ff 125 C 3.63 V | 13.0 | 2.72 | 14.8 | 2.39 |
| ss -40 C 2.97 V | 49.0 | 0.59 | 74.8 | 0.39 |
| ss 125 C 2.97 V | 19.1 | 1.52 | 22.2 | 1.30 |

Made by `./run.sh` (`python3 case4.py`).

### What the fix should state

VC_MIN is at most AGND + 1.05 V. AGND + 1.03 V leaves 12 % margin at ff hot and 2.97 V (3.51 MHz). The project's B1_low checks include ff at 2.97 V at both temperatures, since the locked corners do not. The fix also has to carry its cost. At AGND + 1.03 V, R_M at VC_MIN rises to 27.6 kohm at tt and 74.8 kohm at ss cold, where the gate drive of 1.03 V equals Vth (1.029 V), so the architecture's statement that the device stays in inversion no longer holds there. The copy-mismatch term of the offset budget scales with R_M, from 2.0 mV at 13.5 kohm to about 4.1 mV at 27.6 kohm, so the B6 budget has to be redone at the new VC_MIN. That scaling is arithmetic on the architecture's offset budget and was not simulated.

W = 12 um in one finger is past the W range stated in the model file (0.30 to 10 um). The architecture's own R_M figures use the same device. A multi-finger layout was not checked.

## Not run

Cases 1 and 5 were not part of this study. No mismatch, no extraction and no corner other than tt was run for case 2. The conveyor, the W buffer and the triode R_M inside the section loop were not simulated.

## Files

| File | Contents |
|---|---|
| run.sh | reruns the three studies and prints their tables |
| spice.py | writes the corner header, runs ngspice in /tmp/second-review and reads `name = value` lines |
| case2.py, case2_dd.cir, case2_device.cir | case 2 decks, FFT and hand estimate |
| case3.py, case3_zout.cir | case 3 behavioural loop and hand check |
| case4.py, case4_rm.cir | case 4 triode device, corner table and VC_MIN search |
