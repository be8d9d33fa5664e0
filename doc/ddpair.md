# DD pair tiles: transconductance and offset

The DD pair tiles (`ddpair_RxC`, R by C groups of twelve halves of the default unit W = 2 um, L = 0.5 um, 2 fingers) are measured on their extracted netlists by two DC benches in `signoff/tiles.toml`. The README's section on three-input DD pairs describes the layout and the centroid measurement.

## The DC bench

The three pairs share DP and DN, so the bench separates them by placing each tile three times. In copy k only pair k has its tail current, and the other two tails carry nothing, so their devices are off and add no drain current.

| Node | Bias |
| --- | --- |
| S_k of the pair under test | an ideal current sink of 40 uA per group, which is 10 uA in every half |
| the other two tails | an ideal current source of 0 A |
| gates | 1.65 V, and for the pair under test 1.65 V plus and minus half of the differential input |
| DP, DN | each held at VDD - 0.8 V by a 0 V source that measures its current |
| VSS | 0 V |

A DC sweep takes the differential input to -1 mV, 0 and +1 mV. With I_diff = I(DP) - I(DN) for the copy of pair k:

- gm_k = (I_diff(+1 mV) - I_diff(-1 mV)) / 2 mV
- the input offset of pair k is I_diff(0) / gm_k, which is the input voltage that gives the same current difference, with its sign

| Row | Figure | Limit | Samples |
| --- | --- | --- | --- |
| T7 | `ddpair_dc.gm_spread_pct` = 100 (largest gm_k - smallest gm_k) / mean gm_k, every tile | at most 1 % at the five corners | nominal |
| T8 to T13 (stretch) | `ddpair_mc.TILE_offsetK_mv` for pairs 1 to 3 of ddpair_1x1 and ddpair_4x4 | mean and 3 sigma within -15 mV to 15 mV | 30 mismatch samples at tt |

The stretch rows borrow the section's offset bound, B6's 15 mV at 3 sigma, as a yardstick. A pair's offset reaches the section's output through its X loop before the offset servo removes most of it, so the rows show how much the servo has to take out. Both decks are written by `benches/gen_ddpair_dc.py`. Its tests simulate both decks on behavioural stand-ins whose pairs have known transconductances and offsets, so a wrong sign, order, step or pair shows.

## Results

`signoff run signoff/tiles.toml -j 6 --only spec` on the extracted tiles put T7 at 2.2e-10 % at most, over all 16 tiles and five corners. With identical devices at identical bias and a netlist that extracts capacitance only, the three pairs have the same transconductance. T7 mainly shows that each pair's devices are joined to their own gates, tail and drains.

| Tile, pair | Mean and 3 sigma, 30 samples (mV) | Sigma, 30 samples (mV) | Sigma, 300 samples (mV) | Sigma, closed form (mV) |
| --- | ---: | ---: | ---: | ---: |
| ddpair_1x1, 1 | 25.8 | 8.31 | 7.00 | 7.03 |
| ddpair_1x1, 2 | -22.3 | 7.23 | 7.18 | 7.03 |
| ddpair_1x1, 3 | 23.1 | 7.50 | 6.82 | 7.03 |
| ddpair_4x4, 1 | -5.10 | 1.66 | 1.83 | 1.76 |
| ddpair_4x4, 2 | -5.06 | 1.62 | 1.75 | 1.76 |
| ddpair_4x4, 3 | -6.35 | 2.08 | 1.84 | 1.76 |

The three rows of ddpair_1x1 miss the 15 mV yardstick and the three rows of ddpair_4x4 meet it. The sigmas come from `signoff sim signoff/tiles.toml ddpair_mc --corner tt` (30 samples, the rows' seeds) and the same command with `--samples 300`, both on the extracted netlists.

## The closed-form calculation

`benches/ddpair_sigma.py TILE` reads the kit's mismatch parameters as the mirror's closed-form calculation does (document Cascoded mirror tiles: ratio error, section The closed-form calculation), finds the halves of pair 1's positive device in the tile's netlist, and biases the tile as the bench does at tt with ngspice. Every finger of the extracted netlist is a device of its own, W = 1 um and L = 0.5 um, so a device of 2 R C halves of two fingers averages 4 R C fingers.

At the one point worked through here, ddpair_1x1 at tt, each half carries 10.0 uA with gm/Id = 10.12 /V. A device of four fingers then has a threshold sigma of 7 mV / sqrt(0.5) / sqrt(4) = 4.95 mV. Its current sigma from mobility, length and width is 0.35 %, 0.30 % and 0.15 %, which is 0.49 % together and 0.48 mV at the input. The pair's offset sigma is sqrt(2) x sqrt(4.95^2 + 0.48^2) mV = 7.03 mV, against 7.00 mV, 7.18 mV and 6.82 mV from 300 samples. For ddpair_4x4 the area is sixteen times larger, and the closed-form figure falls by four to 1.76 mV.
