idle_mismatch  idle CHIP with no carrier and no noise, one mismatch sample
* ----------------------------------------------------------------------------
* idle_mismatch.sp  idle CHIP edges without noise, both ranges
* ----------------------------------------------------------------------------
* Each range starts as the datasheet's warm-up says: the fast range with
* RANGE high from EN, the sensitive range by the quick start (RANGE falls
* 1.0 ms after EN). CHIP edges are counted from the end of the warm-up to
* 3.0 ms after EN in the fast range and to 11.0 ms in the sensitive range,
* where thr - bbp has settled onto its rest level.

.include ../ip/ook_wake.spice

.param fast = 1

* supply, reference and control
vdd    vdd   0     {vdd}
ibias  vdd   ibias 1u
ven    en    0     pwl(0 0 20u 0 21u {vdd})
vrange range 0     pwl(0 {vdd} 1.02m {vdd} 1.021m {vdd*fast})

* IF at rest, through 1 kohm each side
vcm    cm    0     {vdd/2}
rsp    cm    ifp   1k
rsn    cm    ifn   1k

xdut   vdd 0 ifp ifn ibias en range chip ook_wake
cload  chip  0     0.5p

.control
set num_threads=1
set failed = 0

foreach fastval 1 0

  * ---------------------------------------------------------- range
  if $fastval = 1
    set range       = fast
    set count_start = 1.02e-3
    set count_stop  = 3.02e-3
  else
    set range       = sens
    set count_start = 1.52e-3
    set count_stop  = 11.02e-3
  end
  alterparam fast = $fastval
  reset

  save v(vdd) v(chip) v(xdut.bbp) v(xdut.thr)
  tran 1u $count_stop 0 5u
  delete all

  * ---------------------------------------------------------- CHIP edges
  let high = v(chip) gt v(vdd)/2
  let n = length(high)
  let toggle = abs(high[1,n-1] - high[0,n-2])
  let inside = (time[1,n-1] gt $count_start) and (time[1,n-1] le $count_stop)
  let edges = -1
  let edges = floor(mean(toggle*inside)*(n-1) + 0.5)
  if edges < 0
    echo "idle_mismatch: CHIP edges not counted in the $range range"
    set failed = 1
  end

  * ---------------------------------------------------------- rest level
  let rest_mv = 1e3*(v(xdut.thr)[n-1] - v(xdut.bbp)[n-1])
  let high_end = high[n-1]
  set edges_$range = "$&edges"
  set rest_mv_$range = "$&rest_mv"
  set high_end_$range = "$&high_end"
end

* ------------------------------------------------------------ figures
if $failed > 0
  quit 1
end
echo "edges_fast = $edges_fast"
echo "rest_mv_fast = $rest_mv_fast"
echo "high_end_fast = $high_end_fast"
echo "edges_sens = $edges_sens"
echo "rest_mv_sens = $rest_mv_sens"
echo "high_end_sens = $high_end_sens"
.endc

.end
