model_tran  detector and bb_amp at 20 mV on 1 MHz, transistors
* ----------------------------------------------------------------------------
* model_tran.sp  conversion gain of the channel for the model comparison
* ----------------------------------------------------------------------------
* Template of the model bench. The IF of det_gain is switched on at 10 us in
* the fast range. Both levels are averaged over whole IF cycles.

.include @header@
.include @netlist@
.include @root@/ip/ook_wake.spice

.param amp=@amplitude@ freq=1e6 ton=10u

* supply, reference and control, fast range
vdd    vdd   0     {vdd}
ibias  vdd   ibias 1u
ven    en    0     {vdd}
vrange range 0     {vdd}

* IF drive, 1 kohm a side, 1 us ramp
bifp   sp    0     v = {vdd/2} + 0.5*{amp}*sin(6.283185307*{freq}*(time-{ton}))*min(max((time-{ton})/1u,0),1)
bifn   sn    0     v = {vdd/2} - 0.5*{amp}*sin(6.283185307*{freq}*(time-{ton}))*min(max((time-{ton})/1u,0),1)
rifp   sp    ifp   1k
rifn   sn    ifn   1k

xdut   vdd 0 ifp ifn ibias en range chip ook_wake
cload  chip  0     0.5p

* The detector step is about 1 % of the output level, so tighten reltol.
.options reltol=1e-4

.control
set num_threads=1
save v(xdut.dp) v(xdut.dn) v(xdut.bbp)
tran 5n 50u 0 10n
let vout = v(xdut.dn) - v(xdut.dp)
meas tran det_off avg vout from=5u to=10u
meas tran det_on  avg vout from=40u to=50u
meas tran bbp_off avg v(xdut.bbp) from=5u to=10u
meas tran bbp_on  avg v(xdut.bbp) from=40u to=50u
meas tran bbp_late avg v(xdut.bbp) from=45u to=50u
let det_step = det_on - det_off
let bbp_step = bbp_on - bbp_off
let drift = bbp_late - bbp_on
echo "det_step = $&det_step"
echo "bbp_step = $&bbp_step"
echo "bbp_drift = $&drift"
.endc

.end
