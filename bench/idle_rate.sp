idle_rate  idle CHIP rate with injected noise at a lowered trip, one range
* ----------------------------------------------------------------------------
* idle_rate.sp  idle CHIP rate at a lowered trip
* ----------------------------------------------------------------------------
* The noise is an estimate from .noise, as in the idle bench, and is injected
* as a seeded gaussian current between dp and dn. It is held for 1 us a
* sample, half the hold of the packet benches, because the hold's sinc
* roll-off lowers the rms bandwidth, which comes mostly from near the upper
* baseband pole.
*
* The trip is lowered by a current into X, the averager's Miller node. The
* loop then holds thr below bbp by that current over the averager's Gm. A
* static shift at dp and dn would not lower it, because thr follows the mean
* of bbp. The deck takes the shift it aims for, finds the current from two
* operating points, and prints the rest level of bbp - thr that the
* transient reaches. bbp - thr of the counting pass goes to decision.txt.

.include ../ip/ook_wake.spice

.param fast   = 1
.param shift  = 0.5m
.param window = 20m
.param hold   = 1u
.param probe  = 0.3n
.param sigma  = 0.3n
.param bench  = 0

.csparam range_fast   = {fast}
.csparam aimed_shift  = {shift}
.csparam count_window = {window}
.csparam noise_hold   = {hold}
.csparam noise_probe  = {probe}

* supply, reference and control
* The dc values set EN high and RANGE final for .noise and the operating
* points. The transient starts with EN low and RANGE high, and RANGE takes
* its final value 1 ms after EN.
vdd    vdd   0     {vdd}
ibias  vdd   ibias 1u
ven    en    0     dc {vdd}      pwl(0 0 20u 0 21u {vdd})
vrange range 0     dc {vdd*fast} pwl(0 {vdd} 1.02m {vdd} 1.021m {vdd*fast})

* IF at rest, through 1 kohm each side
vcm    cm    0     {vdd/2}
rsp    cm    ifp   1k
rsn    cm    ifn   1k

xdut   vdd 0 ifp ifn ibias en range chip ook_wake
cload  chip  0     0.5p

* injected noise and trip shift
inoise xdut.dp xdut.dn dc 0 trrandom(2 {hold} 0 {sigma} 0)
ibench 0     xdut.xavg.x dc {bench}

* noise reference source, apart from the circuit
vnref  nref  0     dc 0 ac 1
rnref  nref  0     1meg

.control
set num_threads=1

* ------------------------------------------------------------ timeline
* Counting starts 5 ms after EN in the fast range, where bbp still settles
* for a few ms at ss_cold, and 10 ms after EN in the sensitive range. Each
* stop time holds an even number of noise samples, because ngspice draws
* gaussian values in pairs and an odd count would shift the next pass.
if range_fast > 0
  set range = fast
  let count_start = 5.02e-3
else
  set range = sens
  let count_start = 10.02e-3
end
let count_stop = count_start + count_window
let count_middle = count_start + count_window/2
let finish = noise_hold*(2*ceil(count_stop/(2*noise_hold)) + 1.5)
set count_start  = "$&count_start"
set count_middle = "$&count_middle"
set count_stop   = "$&count_stop"
set finish       = "$&finish"
set step         = "$&noise_hold"
let sample_a_at = count_start + noise_hold/2
let sample_b_at = count_start + count_window/3 + noise_hold/2
let sample_c_at = count_start + 2*count_window/3 + noise_hold/2
set sample_a_at = "$&sample_a_at"
set sample_b_at = "$&sample_b_at"
set sample_c_at = "$&sample_c_at"
set window_ms = "$&count_window"
set aimed = "$&aimed_shift"
set probe = "$&noise_probe"

* ------------------------------------------------------------ .noise estimate
noise v(xdut.bbp,xdut.thr) vnref dec 20 1 10meg
let rms = onoise_total
set noise_rms = "$&rms"

* ------------------------------------------------------------ bench current
* The averager is linear here to well under 1 %, so one probe of 100 pA
* sets the current for the aimed shift.
op
let rest = v(xdut.bbp) - v(xdut.thr)
set rest_zero = "$&rest"
alterparam bench = 100p
reset
op
let slope = (v(xdut.bbp) - v(xdut.thr) - $rest_zero)/100e-12
if slope <= 0
  echo "idle_rate: a current into X does not raise bbp - thr in the $range range"
  quit 1
end
let current = $aimed/slope
set current = "$&current"
alterparam bench = $current
reset
op
let rest = v(xdut.bbp) - v(xdut.thr)
set rest_op = "$&rest"

* ------------------------------------------------------------ calibration and count
* The first pass injects the probe level. Each further pass rescales the
* noise by the ratio of the .noise figure to the transient spread over the
* counting window and repeats the same samples. The slicer kicks the
* decision nodes at every edge, so the spread is not quite linear in the
* injected level, and the passes stop once it is within 1 %.
set level = $probe
set passes = 0
set calibrated = 0
while $calibrated = 0
  alterparam sigma = $level
  reset
  save v(vdd) v(chip) v(xdut.bbp) v(xdut.thr) @inoise[current]
  tran $step $finish 0 $step
  delete all
  let done = $passes + 1
  set passes = "$&done"

  let vin = v(xdut.bbp) - v(xdut.thr)
  foreach name vin_avg vin_rms vin_first vin_second sample_a sample_b sample_c
    let $name = -1e30
  end
  meas tran vin_avg    avg  vin              from=$count_start  to=$count_stop
  meas tran vin_rms    rms  vin              from=$count_start  to=$count_stop
  meas tran vin_first  avg  vin              from=$count_start  to=$count_middle
  meas tran vin_second avg  vin              from=$count_middle to=$count_stop
  meas tran sample_a   find @inoise[current] at=$sample_a_at
  meas tran sample_b   find @inoise[current] at=$sample_b_at
  meas tran sample_c   find @inoise[current] at=$sample_c_at
  foreach name vin_avg vin_rms vin_first vin_second sample_a sample_b sample_c
    let value = $name
    if value = -1e30
      echo "idle_rate: meas $name failed in the $range range"
      quit 1
    end
  end
  let spread = sqrt(vin_rms^2 - vin_avg^2)

  if $passes = 1
    set first_a = "$&sample_a"
    set first_b = "$&sample_b"
    set first_c = "$&sample_c"
  end
  let ratio = $noise_rms/spread
  if $passes > 1 and abs(ratio - 1) < 0.01
    set calibrated = 1
  else
    if $passes = 4
      echo "idle_rate: the transient spread is still $&ratio times off the .noise figure after four passes"
      quit 1
    end
    let level = $level*ratio
    set level = "$&level"
  end
end

* ------------------------------------------------------------ repeat check
let scale = $level/$probe
let deviation = abs(sample_a - scale*$first_a) + abs(sample_b - scale*$first_b) + abs(sample_c - scale*$first_c)
if deviation > 1e-4*$level
  echo "idle_rate: the noise of the counting pass does not repeat the first pass in the $range range"
  quit 1
end

* ------------------------------------------------------------ settling
let drift = (vin_second - vin_first)*1e3
if abs(drift) > 0.5
  echo "idle_rate: bbp - thr still moves by $&drift mV across the window in the $range range"
  quit 1
end

* ------------------------------------------------------------ rising CHIP edges
let high = v(chip) gt v(vdd)/2
let n = length(high)
let rise = high[1,n-1] gt high[0,n-2]
let inside = (time[1,n-1] gt $count_start) and (time[1,n-1] le $count_stop)
let edges = -1
let edges = floor(mean(rise*inside)*(n-1) + 0.5)
meas tran high_avg avg high from=$count_start to=$count_stop
if edges < 0
  echo "idle_rate: CHIP edges not counted in the $range range"
  quit 1
end

* ------------------------------------------------------------ decision waveform
set wr_singlescale
set wr_vecnames
wrdata decision.txt vin

* ------------------------------------------------------------ figures
let start_ms     = $count_start*1e3
let window_ms    = $window_ms*1e3
let bench_pa     = $current*1e12
let rest_zero_mv = $rest_zero*1e3
let rest_op_mv   = $rest_op*1e3
let rest_mv      = vin_avg*1e3
let noise_rms_mv = $noise_rms*1e3
let tran_rms_mv  = spread*1e3
let injected_na  = $level*1e9
let high_pct     = 100*high_avg
echo "edges = $&edges"
echo "count_start_ms = $&start_ms"
echo "window_ms = $&window_ms"
echo "bench_pa = $&bench_pa"
echo "rest_zero_mv = $&rest_zero_mv"
echo "rest_op_mv = $&rest_op_mv"
echo "rest_mv = $&rest_mv"
echo "noise_rms_mv = $&noise_rms_mv"
echo "tran_rms_mv = $&tran_rms_mv"
echo "injected_na = $&injected_na"
echo "passes = $passes"
echo "drift_mv = $&drift"
echo "high_pct = $&high_pct"
.endc

.end
