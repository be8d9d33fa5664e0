* wbuffer_gain: OUT/ZN from 1 kHz to 100 MHz with no load and with 5 pF at OUT

* supply and the ZN signal on AGND
vdd vdd 0 {vdd}
vzn zn 0 dc {agnd} ac 1

* buffer with no load
xdut_unloaded vdd 0 zn out_unloaded ibias_unloaded wbuffer
ibias_unloaded vdd ibias_unloaded 10u

* buffer with 5 pF
xdut_5pf vdd 0 zn out_5pf ibias_5pf wbuffer
ibias_5pf vdd ibias_5pf 10u
cload_5pf out_5pf 0 5p

.control
ac dec 100 1k 100meg

* gain and phase lag of each load
let gain_unloaded = mag(v(out_unloaded)/v(zn))
let gain_5pf = mag(v(out_5pf)/v(zn))
let lag_unloaded = -cph(v(out_unloaded)/v(zn)) * 180 / pi
let lag_5pf = -cph(v(out_5pf)/v(zn)) * 180 / pi

* Take the smallest gain over the points below 18 MHz and at 18 MHz itself, because
* meas min does not interpolate at the end of its window.
meas ac below_18mhz_unloaded min gain_unloaded from=1k to=18meg
meas ac at_18mhz_unloaded find gain_unloaded at=18meg
meas ac below_18mhz_5pf min gain_5pf from=1k to=18meg
meas ac at_18mhz_5pf find gain_5pf at=18meg
let band_unloaded = vector(2)
let band_unloaded[0] = below_18mhz_unloaded
let band_unloaded[1] = at_18mhz_unloaded
let band_5pf = vector(2)
let band_5pf[0] = below_18mhz_5pf
let band_5pf[1] = at_18mhz_5pf
let gamma_min_unloaded = vecmin(band_unloaded)
let gamma_min_5pf = vecmin(band_5pf)

* largest gain to 100 MHz and the lag at 5 MHz
meas ac gamma_max_unloaded max gain_unloaded from=1k to=100meg
meas ac gamma_max_5pf max gain_5pf from=1k to=100meg
meas ac lag_5mhz_unloaded_deg find lag_unloaded at=5meg
meas ac lag_5mhz_5pf_deg find lag_5pf at=5meg

* take the worse load of each figure
let smallest = vector(2)
let smallest[0] = gamma_min_unloaded
let smallest[1] = gamma_min_5pf
let largest = vector(2)
let largest[0] = gamma_max_unloaded
let largest[1] = gamma_max_5pf
let lags = vector(2)
let lags[0] = lag_5mhz_unloaded_deg
let lags[1] = lag_5mhz_5pf_deg
let gamma_min = vecmin(smallest)
let gamma_max = vecmax(largest)
let lag_5mhz_deg = vecmax(lags)

echo "gamma_min_unloaded = $&gamma_min_unloaded"
echo "gamma_min_5pf = $&gamma_min_5pf"
echo "gamma_min = $&gamma_min"
echo "gamma_max = $&gamma_max"
echo "lag_5mhz_deg = $&lag_5mhz_deg"
.endc
.end
