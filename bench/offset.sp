offset  residual slicer offset, one mismatch sample
* ----------------------------------------------------------------------------
* offset.sp  residual offset after the averager, carrier-free
* ----------------------------------------------------------------------------
* The blocks are wired as in the top cell, with a sweep source in series
* between bbp and the slicer input, so the slicer sees the bb_amp output
* resistance. The decision centre in sweep volts is the whole residual
* (averager offset plus slicer offset). One sample takes about 6 s of CPU
* at tt (30 samples in 3.2 CPU-minutes).

* supply, reference and control, fast range
vhalf  half  0     {vdd/2}
vdd    vdd   0     {vdd}
ibias  vdd   ibias 1u
ven    en    0     {vdd}
vrange range 0     {vdd}

* IF, off until the 60 us transient
.param amp  = 20m
.param fif  = 1meg
venv   env   0     dc 0
bifp   srcp  0     v = {vdd/2} + {amp/2}*v(env)*sin(6.283185307*{fif}*time)
bifn   srcn  0     v = {vdd/2} - {amp/2}*v(env)*sin(6.283185307*{fif}*time)
rsp    srcp  ifp   1k
rsn    srcn  ifn   1k

* channel, opened at the slicer input
xdet   vdd 0 ifp ifn dp dn idet vcas                   sq_det
xbb    vdd 0 dp dn bbp bbn ibb fast fastb              bb_amp
xavg   vdd 0 bbp thr thr iavg iavo on onb                   avg_ota
vsweep sinp  bbp   pwl(0 0 100u -40m 2.1m 40m 4.1m -40m)
xslc   vdd 0 sinp thr sout isl onb sloff               slicer
xbias  vdd 0 ibias on onb fast fastb vcas idet ibb iavg iavo isl sloff bias
xctrl  vdd 0 en range sout chip on onb fast fastb      ook_ctrl
cload  chip  0     0.5p

* wire-load estimates, as in the top cell
cw_dp    dp    0 15f
cw_dn    dn    0 15f
cw_bbp   bbp   0 25f
cw_bbn   bbn   0 10f
cw_thr   thr   0 20f
cw_sout  sout  0 10f

.control
op
let avg_offset_mv = (v(thr) - v(bbp))*1e3
echo "avg_offset_mv = $&avg_offset_mv"
let bbp_space = v(bbp)
set bbp_space = "$&bbp_space"

* Trip points from a slow ramp of 40 mV/ms up and down. DC sweeps land on
* the unstable branch of the latch under the hsa mode of ngspice.
tran 1u 4.1m 0 2u
let shift = v(sinp) - v(bbp)
meas tran t_up when v(sout)=v(half) rise=1 from=100u
meas tran t_dn when v(sout)=v(half) fall=1 from=2.1m
meas tran trip_up find shift at=t_up
meas tran trip_dn find shift at=t_dn
let residual_mv = (trip_up + trip_dn)/2*1e3
let hyst_mv = (trip_up - trip_dn)*1e3
set residual_mv = "$&residual_mv"
set hyst_mv = "$&hyst_mv"

* step at bbp for 20 mV, 60 us fast-range transient
alter venv dc 1
tran 40n 60u 0 40n
meas tran bbp_mark avg v(bbp) from=45u to=60u
let step_mv = (bbp_mark - $bbp_space)*1e3
let residual_pct = 100*$residual_mv/step_mv
echo "residual_mv = $residual_mv"
echo "hyst_mv = $hyst_mv"
echo "step_mv = $&step_mv"
echo "residual_pct = $&residual_pct"
.endc

.end
