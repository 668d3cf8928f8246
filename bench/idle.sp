idle  idle CHIP with no carrier and injected noise, both ranges
* ----------------------------------------------------------------------------
* idle.sp  idle CHIP and supply current with no carrier
* ----------------------------------------------------------------------------
* The noise is an estimate from .noise, because ngspice devices are silent
* in transient. In each range a seeded gaussian current between dp and dn is
* scaled so that the rms of bbp - thr over the counting window equals the
* .noise of v(bbp,thr) integrated from 1 Hz to 10 MHz.

.include ../ip/ook_wake.spice

.param fast  = 1
.param sigma = 1n

* supply, reference and control
* The dc values set EN high and RANGE final for .noise. The transient starts
* from the waveforms instead, with EN low and no initial condition.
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

* injected noise, held for 2 us a sample
inoise xdut.dp xdut.dn dc 0 trrandom(2 2u 0 {sigma} 0)

* noise reference source, apart from the circuit
vnref  nref  0     dc 0 ac 1
rnref  nref  0     1meg

.control
set num_threads=1
set failed = 0

foreach fastval 1 0

  * ---------------------------------------------------------- range
  * Counting starts 1 ms after EN in the fast range. In the sensitive range
  * thr - bbp settles onto its sensitive rest level over several ms after
  * RANGE falls, so counting starts 8 ms after RANGE falls.
  if $fastval = 1
    set range        = fast
    set count_start  = 1.02e-3
    set count_middle = 2.02e-3
    set count_stop   = 3.02e-3
    set finish       = 3.023e-3
    set sample_a_at  = 1.021e-3
    set sample_b_at  = 2.021e-3
    set sample_c_at  = 3.019e-3
  else
    set range        = sens
    set count_start  = 9.020e-3
    set count_middle = 10.020e-3
    set count_stop   = 11.020e-3
    set finish       = 11.023e-3
    set sample_a_at  = 9.021e-3
    set sample_b_at  = 10.021e-3
    set sample_c_at  = 11.019e-3
  end
  alterparam fast = $fastval
  alterparam sigma = 1n
  reset

  * ---------------------------------------------------------- .noise estimate
  noise v(xdut.bbp,xdut.thr) vnref dec 40 1 10meg
  let rms = onoise_total
  set noise_rms = "$&rms"

  * ---------------------------------------------------------- calibration, then final pass
  * ngspice draws gaussian values in pairs, so a pass with an odd number of
  * samples shifts the next pass by one draw. Each stop time holds an even
  * number of 2 us samples, and three samples of the two passes are compared.
  foreach pass 1 2
    save v(vdd) v(chip) v(xdut.bbp) v(xdut.thr) i(vdd) @inoise[current]
    tran 2u $finish 0 2u
    delete all

    let vin = v(xdut.bbp) - v(xdut.thr)
    let high = v(chip) gt v(vdd)/2
    foreach name vin_avg vin_rms vin_first vin_second idd_avg high_avg sample_a sample_b sample_c
      let $name = -1e30
    end
    meas tran vin_avg    avg  vin                from=$count_start  to=$count_stop
    meas tran vin_rms    rms  vin                from=$count_start  to=$count_stop
    meas tran vin_first  avg  vin                from=$count_start  to=$count_middle
    meas tran vin_second avg  vin                from=$count_middle to=$count_stop
    meas tran idd_avg    avg  i(vdd)             from=$count_start  to=$count_stop
    meas tran high_avg   avg  high               from=$count_start  to=$count_stop
    meas tran sample_a   find @inoise[current]   at=$sample_a_at
    meas tran sample_b   find @inoise[current]   at=$sample_b_at
    meas tran sample_c   find @inoise[current]   at=$sample_c_at
    foreach name vin_avg vin_rms vin_first vin_second idd_avg high_avg sample_a sample_b sample_c
      let value = $name
      if value = -1e30
        echo "idle: meas $name failed in the $range range"
        set failed = 1
      end
    end
    let spread = sqrt(vin_rms^2 - vin_avg^2)

    if $pass = 1
      let amplitude = 1e-9*$noise_rms/spread
      set amplitude = "$&amplitude"
      set sample_a = "$&sample_a"
      set sample_b = "$&sample_b"
      set sample_c = "$&sample_c"
      alterparam sigma = $amplitude
      reset
    end
  end

  * ---------------------------------------------------------- repeat check
  let scale = $amplitude/1e-9
  let deviation = abs(sample_a - scale*$sample_a) + abs(sample_b - scale*$sample_b) + abs(sample_c - scale*$sample_c)
  if deviation > 1e-4*$amplitude
    echo "idle: the noise of the final pass does not repeat the calibration in the $range range"
    set failed = 1
  end

  * ---------------------------------------------------------- CHIP edges
  let n = length(high)
  let toggle = abs(high[1,n-1] - high[0,n-2])
  let inside = (time[1,n-1] gt $count_start) and (time[1,n-1] le $count_stop)
  let edges = -1
  let edges = floor(mean(toggle*inside)*(n-1) + 0.5)
  if edges < 0
    echo "idle: CHIP edges not counted in the $range range"
    set failed = 1
  end

  * ---------------------------------------------------------- settling
  let drift = (vin_first - vin_second)*1e3
  if abs(drift) > 0.5
    echo "idle: thr - bbp still moves by $&drift mV across the window in the $range range"
    set failed = 1
  end

  * ---------------------------------------------------------- figures of the range
  let noise_mv = $noise_rms*1e3
  let tran_mv = spread*1e3
  let high_pct = 100*high_avg
  let idd_ua = -idd_avg*1e6
  let rest_mv = -vin_avg*1e3
  set noise_rms_mv_$range = "$&noise_mv"
  set tran_rms_mv_$range = "$&tran_mv"
  set edges_$range = "$&edges"
  set high_pct_$range = "$&high_pct"
  set idd_ua_$range = "$&idd_ua"
  set rest_mv_$range = "$&rest_mv"
  set drift_mv_$range = "$&drift"
  set injected_na_$range = "$&scale"
end

* ------------------------------------------------------------ figures
if $failed > 0
  quit 1
end
echo "noise_rms_mv_fast = $noise_rms_mv_fast"
echo "tran_rms_mv_fast = $tran_rms_mv_fast"
echo "edges_fast = $edges_fast"
echo "high_pct_fast = $high_pct_fast"
echo "idd_ua_fast = $idd_ua_fast"
echo "rest_mv_fast = $rest_mv_fast"
echo "drift_mv_fast = $drift_mv_fast"
echo "injected_na_fast = $injected_na_fast"
echo "noise_rms_mv_sens = $noise_rms_mv_sens"
echo "tran_rms_mv_sens = $tran_rms_mv_sens"
echo "edges_sens = $edges_sens"
echo "high_pct_sens = $high_pct_sens"
echo "idd_ua_sens = $idd_ua_sens"
echo "rest_mv_sens = $rest_mv_sens"
echo "drift_mv_sens = $drift_mv_sens"
echo "injected_na_sens = $injected_na_sens"
.endc

.end
