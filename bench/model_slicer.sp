model_slicer  slicer trip points in each range from slow ramps
* ----------------------------------------------------------------------------
* model_slicer.sp  slicer trip points for the channel model
* ----------------------------------------------------------------------------
* Template of the model bench. INM sits at the rest level of thr and INP is
* ramped through the 1 Mohm of the bb_amp load. The bias block supplies ISL
* and the other blocks load its outputs as in the channel.

.include @header@
.include @netlist@

.param fast=1 rest=@rest@

* ----------------------------------------------------------------------------
* supply, bias and control
* ----------------------------------------------------------------------------
vdd    vdd   0     {vdd}
ibias  vdd   ibias 1u
ven    en    0     {vdd}
vrange range 0     {vdd*fast}
rtop   vdd   half  1meg
rbot   half  0     1meg

xbias  vdd 0 ibias on onb fst fstb vcas idet ibb iavg iavo isl sloff bias
xctrl  vdd 0 en range sout chip on onb fst fstb           ook_ctrl
cload  chip  0     0.5p

* bias loads
xdet   vdd 0 ifp ifn dp dn idet vcas                      sq_det
xbb    vdd 0 dp dn bbp2 bbn2 ibb fst fstb                 bb_amp
xavg   vdd 0 bbp2 thr2 thr2 iavg iavo on onb                avg_ota
rifp   ifp   cm    1k
rifn   ifn   cm    1k
vcm    cm    0     {vdd/2}

* ----------------------------------------------------------------------------
* device under test
* ----------------------------------------------------------------------------
* 80 mV in 4 ms each way, slow enough that the sensitive-range delay adds
* well under 1 mV to either trip point. A DC sweep is not used, because it
* follows the unstable branch inside the hysteresis window.
vthr   vdd   inm   dc {rest}
vramp  mid   inm   dc 0 pwl(0 -40m 0.1m -40m 4.1m 40m 4.2m 40m 8.2m -40m)
rsrc   mid   inp   1meg
xslc   vdd 0 inp inm sout isl onb onb                     slicer
cw_bbp inp   0     25f
cw_sou sout  0     10f

.control
set num_threads=1
foreach range 1 0
  alterparam fast=$range
  reset
  tran 2u 8.3m 0 2u
  let half = v(half)[0]
  meas tran t_up   when v(sout)=$&half rise=1
  meas tran t_down when v(sout)=$&half fall=1
  let up_mv   = -40 + 80*(t_up - 0.1m)/4m
  let down_mv = 40 - 80*(t_down - 4.2m)/4m
  echo "trip_up_mv_$range = $&up_mv"
  echo "trip_down_mv_$range = $&down_mv"

  * Steps from 5 mV below the down trip to 1 mV and 4 mV past the up trip,
  * for the response time of the slicer near its trip point. The levels are
  * kept as strings, because each transient starts a new plot.
  set halfv = "$&half"
  set upv = "$&up_mv"
  let low = (down_mv - 5)*1e-3
  set lowv = "$&low"
  foreach over 1 4
    let high = ($upv + $over)*1e-3
    set highv = "$&high"
    let span_mv = (high - $lowv)*1e3
    set spanv = "$&span_mv"
    alter @vramp[pwl] = [ 0 $lowv 0.2m $lowv 0.2001m $highv 0.4m $highv ]
    tran 20n 0.4m 0 20n
    meas tran t_step when v(sout)=$halfv rise=1 from=0.2m
    let delay_us = (t_step - 0.2001m)*1e6
    echo "step_delay_{$over}_us_$range = $&delay_us"
    echo "step_span_{$over}_mv_$range = $spanv"
  end
  alter @vramp[pwl] = [ 0 -40m 0.1m -40m 4.1m 40m 4.2m 40m 8.2m -40m ]
end
.endc

.end
