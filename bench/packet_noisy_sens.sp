packet_noisy_sens  sensitive-range packet of 50 random bits with injected noise
* ----------------------------------------------------------------------------
* packet_noisy_sens.sp  sensitive packet with seeded noise
* ----------------------------------------------------------------------------
* The injected current is scaled so that the spread of bbp - thr with no
* carrier equals the .noise of v(bbp,thr) from 1 Hz to 10 MHz, as in the
* idle bench. EN rises at 20 us with RANGE high and RANGE falls 1 ms later.
* The preamble starts 9.5 ms after EN, once thr has settled, because the
* comparison with the model is made in the steady state.

.param amp  = 12m
.param seed = 1
.include include/noisy_channel.inc
.include stim/packet_noisy_sens.inc

ven    en    0     dc {vdd} pwl(0 0 20u 0 21u {vdd})
vrange range 0     dc 0 pwl(0 {vdd} 1.02m {vdd} 1.021m 0)

.control
set num_threads=1

if noise_seed < 1 or noise_seed > 8 or noise_seed ne floor(noise_seed)
  echo "packet_noisy_sens: seed must be a whole number from 1 to 8, not $&noise_seed"
  quit 1
end

* ---------------------------------------------------------- .noise estimate
noise v(xdut.bbp,xdut.thr) vnref dec 40 1 10meg
let rms = onoise_total
set noise_rms = "$&rms"

* ---------------------------------------------------------- calibration
* Both passes have no carrier. thr - bbp settles over several ms after RANGE
* falls, so counting starts 8 ms after it and lasts 4 ms for the slow noise
* of this range. The first pass injects 1 nA and sets the scale. The second
* repeats the same samples at the scaled level, and its spread is the one
* printed.
alterparam carrier = 0
set sigma = 1e-9
foreach pass 1 2
  alterparam sigma = $sigma
  reset
  save v(xdut.bbp) v(xdut.thr)
  tran 2u 13.03m 0 2u
  let vin = v(xdut.bbp) - v(xdut.thr)
  meas tran vin_avg    avg vin from=9.02m  to=13.02m
  meas tran vin_rms    rms vin from=9.02m  to=13.02m
  meas tran vin_first  avg vin from=9.02m  to=11.02m
  meas tran vin_second avg vin from=11.02m to=13.02m
  let spread = sqrt(vin_rms^2 - vin_avg^2)
  if $pass = 1
    let scaled = 1e-9*$noise_rms/spread
    set sigma = "$&scaled"
  end
end

let drift = (vin_first - vin_second)*1e3
if abs(drift) > 0.5
  echo "packet_noisy_sens: thr - bbp still moves by $&drift mV across the window"
  quit 1
end

let noise_mv = $noise_rms*1e3
let tran_mv = spread*1e3
let injected = $sigma*1e9
echo "noise_rms_mv = $&noise_mv"
echo "tran_rms_mv = $&tran_mv"
echo "injected_na = $&injected"
echo "drift_mv = $&drift"

* ---------------------------------------------------------- packet
alterparam carrier = 1
alterparam sigma = $sigma
reset
save v(chip)
tran 20n 37.6m 0 40n
wrdata chip.txt v(chip)
.endc

.end
