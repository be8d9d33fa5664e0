# Cascoded mirror tiles: ratio error

The mirror tiles (`nmirror_RxC` and `pmirror_RxC`, ratio 1:2, R by C groups of the default unit W = 2 um, L = 0.5 um, 2 fingers) are measured on their extracted netlists by two DC benches in `signoff/tiles.toml`. The README's section on cascoded mirror arrays describes the layout itself.

## The DC bench

`benches/mirror_dc.sp` holds every one of the 32 tiles. Each tile gets its own bias:

| Node | Bias |
| --- | --- |
| IREF | an ideal current source of 10 uA per reference unit (R C units), into IREF for NMOS and out of IREF for PMOS |
| VCASC | V(IREF) + 0.4 V for NMOS, V(IREF) - 0.4 V for PMOS |
| OUT1 | held at V(IREF) by a unity-gain VCVS, with a 0 V source that measures its current |
| rail | VSS at 0 V, VDD at the corner's supply |

The cascode gate follows IREF so that the mirror devices keep the same drain-source voltage at every corner (about 0.4 V less the cascode's body-effect shift), and the output is held at the reference's drain voltage so that the output resistance carries no current. The bench prints `ratio_error_pct = 100 (I(OUT1) / (2 I(IREF)) - 1)` with its sign, once for each tile, in the order of the tiles list.

| Row | Figure | Limit | Samples |
| --- | --- | --- | --- |
| T2 | `mirror_dc.ratio_error_pct`, every tile | -0.5 % to 0.5 % at the five corners | nominal |
| T3 to T6 (stretch) | `mirror_mc.TILE_error_pct` for nmirror_1x1, nmirror_4x4, pmirror_1x1 and pmirror_4x4 | mean and 3 sigma within -0.5 % to 0.5 % | 30 mismatch samples at tt |

`benches/mirror_mc.sp` is the same bench with the four tiles only, so that each figure is printed once a sample, as a statistic needs. Both decks are written by `benches/gen_mirror_dc.py`. Its tests simulate both decks on behavioural stand-ins of known ratio error, NMOS and PMOS, so a wrong sign, order or reference current shows.

## Results

`signoff run signoff/tiles.toml -j 6 --only spec` on the extracted tiles put all 160 values of T2 (32 tiles at five corners) between -2.9e-9 % and +2.6e-9 %. With the output held at V(IREF), the extracted netlist (devices and capacitances) gives each unit the same bias, so the nominal ratio is exact, and T2 mainly shows that every tile's devices are joined as a 1:2 mirror.

The same run measured the stretch rows as follows. None of them is met.

| Tile | Mean and 3 sigma, 30 samples (%) | Sigma, 30 samples (%) | Sigma, 300 samples (%) | Sigma, closed form (%) |
| --- | ---: | ---: | ---: | ---: |
| nmirror_1x1 | -17.0 | 5.44 | 7.42 | 7.94 |
| nmirror_4x4 | -6.53 | 2.15 | 2.01 | 1.99 |
| pmirror_1x1 | 8.78 | 2.80 | 2.34 | 2.56 |
| pmirror_4x4 | -1.79 | 0.568 | 0.594 | 0.64 |

The sigmas come from `signoff sim signoff/tiles.toml mirror_mc --corner tt` (30 samples, the row's seeds) and the same command with `--samples 300`, both on the extracted netlists. With 30 samples a sigma is known to about 13 % (one sigma), which is why the 30-sample figures scatter around the 300-sample ones.

## The closed-form calculation

`benches/mirror_sigma.py TILE` reads the kit's mismatch parameters from `sg13g2_moshv_mismatch.lib`, finds the tile's reference unit in its netlist, biases it as the bench does at tt with ngspice, and combines the terms below. The kit applies the mismatch to each device instance. The extracted netlist holds each finger of a unit as a device of its own (W = 1 um, L = 0.5 um), so each finger draws its own values and a unit of two fingers averages them.

| Parameter (kit, one sigma) | sg13_hv_nmos | sg13_hv_pmos | Effect on one finger's current |
| --- | ---: | ---: | --- |
| delvto_mm | 7 mV um | 4.5 mV um | gm/Id times delvto_mm / sqrt(W L) |
| factuo_mm | 0.5 % um | 0.4 % um | factuo_mm / sqrt(W L) |
| dl_mm | 3 nm | 3 nm | dl_mm / L |
| dw_mm | 3 nm | 3 nm | dw_mm / W |

A unit's current then has sigma sqrt(sum of the squared finger terms / 2). The ratio I(OUT1) / (2 I(IREF)) compares the N reference units with the 2N copy units of an N-group tile, so its sigma is sigma_unit sqrt(1/N + 1/(2N)).

At the one point worked through here, nmirror_1x1 at tt, the reference unit carries 10.0 uA with gm/Id = 9.21 /V. The finger terms are 9.12 % (threshold), 0.71 % (mobility), 0.60 % (length) and 0.30 % (width), so a unit has 6.48 % and the ratio 6.48 % x sqrt(1.5) = 7.94 %. The 300-sample run gives 7.42 %, 7 % below the closed-form figure. The threshold term is 99 % of the variance, so the closed-form figure holds only as far as gm/Id is constant over the spread of threshold voltages. For pmirror_1x1, gm/Id = 4.43 /V, and the closed-form figure is 2.56 % against 2.34 % from 300 samples.

## What it means for a design

A 1:2 mirror of the default 2/0.5 um unit at 10 uA per unit is limited by threshold mismatch, and the NMOS one about three times more than the PMOS one, because the NMOS unit runs near weak inversion (gm/Id = 9.2 /V) and has the larger delvto_mm. Sixteen groups only bring the sigma down by four. A mirror that must copy within 0.5 % at 3 sigma needs a much larger gate area and a lower gm/Id, which means longer devices in strong inversion, such as the conveyor's 30/3 um mirror.
