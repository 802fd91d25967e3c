* Runs three noise analyses, at v(sampled) from vin1, v(out2) from vref2 and
* v(xdac2.dac) from vref2, and sums track and hold in power.
.control
* TRACK
* ngspice reports the integrated noise as an rms value
noise v(sampled) vin1 dec 20 100k 10g
let track_uv = noise2.onoise_total*1e6

* HOLD AT OUT
noise v(out2) vref2 dec 20 100k 10g
let hold_uv = noise4.onoise_total*1e6

* HOLD ON THE DAC PLATE
noise v(xdac2.dac) vref2 dec 20 100k 10g
let hold_dac_uv = noise6.onoise_total*1e6

let estimate_uv = sqrt(noise2.track_uv^2 + noise4.hold_uv^2)
let dac_estimate_uv = sqrt(noise2.track_uv^2 + hold_dac_uv^2)
echo "track_uv = $&noise2.track_uv"
echo "hold_uv = $&noise4.hold_uv"
echo "hold_dac_uv = $&hold_dac_uv"
echo "estimate_uv = $&estimate_uv"
echo "dac_estimate_uv = $&dac_estimate_uv"
.endc
