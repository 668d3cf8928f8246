det_alone
* ----------------------------------------------------------------------------
* det_alone.sp  conversion gain of sq_det on its own
* ----------------------------------------------------------------------------
* IDET and VCAS come from the bias block, wired as in ook_wake (IBIAS 1 uA,
* enabled, fast range), so VCAS follows the corner (0.641 V at ss_cold)
* rather than a fixed 0.60 V. signoff/sq_det.toml supplies only sq_det, so
* the deck includes the bias schematic itself. The outputs carry 1.4 pF a
* side for the bb_amp inputs.

.include ../ip/bias.spice

.param amp=0.02 freq=1e6 ton=10u

* ----------------------------------------------------------------------------
* supply and bias
* ----------------------------------------------------------------------------
vdd    vdd   0     {vdd}
ibias  vdd   ibias 1u
von    on    0     {vdd}
vonb   onb   0     0
vfast  fast  0     {vdd}
vfastb fastb 0     0
* The outputs that feed the other blocks sink to ground.
xbias  vdd 0 ibias on onb fast fastb vcas idet 0 0 0 0 sloff bias

* ----------------------------------------------------------------------------
* IF drive, 1 kohm a side, 1 us ramp
* ----------------------------------------------------------------------------
bifp   sp    0     v = {vdd/2} + 0.5*{amp}*sin(6.283185307*{freq}*(time-{ton}))*min(max((time-{ton})/1u,0),1)
bifn   sn    0     v = {vdd/2} - 0.5*{amp}*sin(6.283185307*{freq}*(time-{ton}))*min(max((time-{ton})/1u,0),1)
rifp   sp    ifp   1k
rifn   sn    ifn   1k

* ----------------------------------------------------------------------------
* detector and its load
* ----------------------------------------------------------------------------
xdut   vdd 0 ifp ifn dp dn idet vcas sq_det
cldp   dp    0     1.4p
cldn   dn    0     1.4p

* The detector step is about 1 % of the output level, so tighten reltol.
.options reltol=1e-4

.control
set num_threads=1
save v(dp) v(dn) v(vcas)
tran 5n 40u 0 10n
let vout = v(dn) - v(dp)
meas tran vout0 avg vout from=5u to=10u
meas tran vout20 avg vout from=30u to=40u
meas tran vdp0 avg v(dp) from=5u to=10u
meas tran vcas0 avg v(vcas) from=5u to=10u
let gc20 = (vout20 - vout0)/0.02
let vdpmv = vdp0*1000
echo "gc_20mv = $&gc20"
echo "vdp_mv = $&vdpmv"
.endc

.end
