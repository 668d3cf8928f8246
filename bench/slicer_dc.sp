slicer_dc
* ----------------------------------------------------------------------------
* slicer_dc.sp  slicer trip points, delay and supply current
* ----------------------------------------------------------------------------
* Ideal sources stand for the pins driven by other blocks: ISL (bias),
* INP through 1 Mohm (bbp from bb_amp), INM (thr from avg_ota) and ONB.
* ISL is drawn from the slicer's own supply, so every idd figure includes it.

* ---------------------------------------------------------------- supplies
vdd    vdd    0     {vdd}
vsl    vsl    0     {vdd}
vload  vload  0     {vdd}
rtop   vdd    half  1meg
rbot   half   0     1meg

* ---------------------------------------------------------------- stimulus
* Inputs are set as drops below VDD, so a level follows the supply.
vthr   vdd    inm   dc 0.5
vrise  mid    inm   dc 0 pulse(-25m 25m 20u 10n 10n 50u 200u)
vfall  mid    src   dc 0
rsrc   src    inp   1meg
iisl   vsl    isl   dc 0.125u
vonb   onb    0     dc 0

* ---------------------------------------------------------------- device
xdut   vsl    0     inp inm out isl onb onb slicer

* and2 input of the control logic on its own supply
xload  out    vload 0 0 vload vload x sky130_fd_sc_hd__and2_1
* wire-load estimate
cwire  out    0     5f

.control
let hyst_min = 1000
let hyst_max = 0
let mid_worst = 0
let up_mv = 0
let down_mv = 0
let up_fast = 0
let down_fast = 0
let up_sens = 0
let down_sens = 0
let out_top = 0
let hyst = 0
let mid = 0
let delay = 0
let idd = 0

* ---------------------------------------------------------------- trip points
* Each sweep is a slow ramp of 20 mV/ms, up and then down, read in a
* transient. A DC sweep under the simulator's HSPICE compatibility mode lands
* on the unstable branch inside the hysteresis window and reports it negative.
* The 0.5 us step resolves a trip point to 10 uV.
alter @vrise[pulse] = [ -20m 20m 10u 2m 2m 10u 5m ]
foreach isl 0.125u 0.375u
  alter iisl dc = $isl
  foreach dv 0.75 0.50 0.35 0.20 0.05
    alter vthr dc = $dv
    tran 0.5u 4.02m 0 0.5u
    meas tran t_up   when v(out)=v(half) rise=1
    meas tran t_down when v(out)=v(half) fall=1
    let up_mv   = -20 + 40 * (t_up - 10u) / 2m
    let down_mv = 20 - 40 * (t_down - 2.02m) / 2m
    let hyst = up_mv - down_mv
    let mid  = (up_mv + down_mv) / 2
    echo "ISL $isl, INM at VDD - $dv : up $&up_mv mV, down $&down_mv mV"
    if hyst < hyst_min
      let hyst_min = hyst
    end
    if hyst > hyst_max
      let hyst_max = hyst
    end
    if abs(mid) > abs(mid_worst)
      let mid_worst = mid
    end
    if $dv = 0.50
      if $isl = 0.125u
        let up_sens = up_mv
        let down_sens = down_mv
      else
        let up_fast = up_mv
        let down_fast = down_mv
      end
    end
  end
end
echo "hyst_mv = $&hyst_min"
echo "hyst_max_mv = $&hyst_max"
echo "trip_mid_mv = $&mid_worst"
echo "trip_up_fast_mv = $&up_fast"
echo "trip_down_fast_mv = $&down_fast"
echo "trip_up_sens_mv = $&up_sens"
echo "trip_down_sens_mv = $&down_sens"

* ---------------------------------------------------------------- bottom of range
* A strong mark can pull both inputs down to VDD - 1.05 V. These trip points
* stay out of hyst_mv and trip_mid_mv, which cover the normal range.
alter vthr dc = 1.05
alter iisl dc = 0.125u
tran 0.5u 4.02m 0 0.5u
meas tran t_up   when v(out)=v(half) rise=1
meas tran t_down when v(out)=v(half) fall=1
let up_mv   = -20 + 40 * (t_up - 10u) / 2m
let down_mv = 20 - 40 * (t_down - 2.02m) / 2m
echo "bottom_up_sens_mv = $&up_mv"
echo "bottom_down_sens_mv = $&down_mv"
alter iisl dc = 0.375u
tran 0.5u 4.02m 0 0.5u
meas tran t_up   when v(out)=v(half) rise=1
meas tran t_down when v(out)=v(half) fall=1
let up_mv   = -20 + 40 * (t_up - 10u) / 2m
let down_mv = 20 - 40 * (t_down - 2.02m) / 2m
echo "bottom_up_fast_mv = $&up_mv"
echo "bottom_down_fast_mv = $&down_mv"

* ---------------------------------------------------------------- delay and current
* Steps of 25 mV either side of INM overdrive each trip point by at least
* 20 mV. Idle current is read in both output states.
alter vthr dc = 0.5
alter @vrise[pulse] = [ -25m 25m 20u 10n 10n 50u 200u ]
alter vrise dc = 0
alter vfall dc = 0
alter iisl dc = 0.125u
tran 20n 140u
meas tran t_rise when v(out)=v(half) rise=1 from=20u
meas tran t_fall when v(out)=v(half) fall=1 from=70u
meas tran idd_low  avg i(vsl) from=15u to=19u
meas tran idd_high avg i(vsl) from=65u to=69u
let delay = max(t_rise - 20u, t_fall - 70u) * 1e6
let idd = max(-idd_low, -idd_high) * 1e6
echo "delay_sens_us = $&delay"
echo "idd_sens_ua = $&idd"

alter iisl dc = 0.375u
tran 20n 140u
meas tran t_rise when v(out)=v(half) rise=1 from=20u
meas tran t_fall when v(out)=v(half) fall=1 from=70u
meas tran idd_low  avg i(vsl) from=15u to=19u
meas tran idd_high avg i(vsl) from=65u to=69u
let delay = max(t_rise - 20u, t_fall - 70u) * 1e6
let idd = max(-idd_low, -idd_high) * 1e6
echo "delay_fast_us = $&delay"
echo "idd_fast_ua = $&idd"

* ---------------------------------------------------------------- top of range
* INP at VDD against INM at VDD - 0.75 V must still read as a mark.
alter vthr dc = 0.75
alter @vrise[pulse] = [ 0 0.75 1u 1u 1u 1m 2m ]
tran 50n 20u
meas tran out_top avg v(out) from=15u to=20u
let out_top = out_top / v(vdd)[0]
echo "out_top_ratio = $&out_top"
alter vthr dc = 0.5

* ---------------------------------------------------------------- slow ramp
* 40 mV/ms across the window in each direction at the fast-range current.
* crowbar_ua is the supply peak above the higher static state, and
* load_crowbar_ua the same for the and2 input. The output edges last tens of
* ns, so the truncation error tolerance is tightened to place time points on
* them. At the default the edges fall between points and the peaks read low.
alter @vrise[pulse] = [ -20m 20m 100u 1m 1m 100u 3m ]
option trtol=1
tran 20n 2.3m 0 0.1u
meas tran ramp_up   when v(out)=v(half) rise=1
meas tran ramp_down when v(out)=v(half) fall=1
meas tran peak      min i(vsl)   from=0.2m to=2.2m
meas tran low_state avg i(vsl)   from=0.2m to=0.3m
meas tran hi_state  avg i(vsl)   from=1.1m to=1.2m
meas tran load_peak min i(vload) from=0.2m to=2.2m
meas tran load_hi   avg i(vload) from=1.1m to=1.2m
let crowbar = (-peak - max(-low_state, -hi_state)) * 1e6
let load_crowbar = (-load_peak + load_hi) * 1e6
echo "crowbar_ua = $&crowbar"
echo "load_crowbar_ua = $&load_crowbar"
option trtol=7

* ---------------------------------------------------------------- disabled
* ISL is removed as well, because the bias block turns it off with ONB.
alter vonb dc = {vdd}
alter iisl dc = 0
alter @vrise[pulse] = [ 25m 25m 1u 1u 1u 1u 10u ]
tran 50n 20u
meas tran idd_off avg i(vsl) from=15u to=20u
meas tran out_off max v(out) from=15u to=20u
let off_na = -idd_off * 1e9
echo "idd_off_na = $&off_na"
echo "out_off_v = $&out_off"
.endc

.end
