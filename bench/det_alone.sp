det_alone
* ----------------------------------------------------------------------------
* det_alone.sp  conversion gain of sq_det on its own
* ----------------------------------------------------------------------------
* IDET and VCAS stand for the bias block at its typical values (0.25 uA,
* 0.60 V). The outputs carry 1.4 pF a side for the bb_amp inputs.

.param amp=0.02 freq=1e6 ton=10u

* ----------------------------------------------------------------------------
* supply and bias
* ----------------------------------------------------------------------------
vdd    vdd   0     {vdd}
idet   vdd   idet  0.25u
vcasr  vcasr 0     0.6
rcas   vcasr vcas  10k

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
save v(dp) v(dn)
tran 5n 40u 0 10n
let vout = v(dn) - v(dp)
meas tran vout0 avg vout from=5u to=10u
meas tran vout20 avg vout from=30u to=40u
meas tran vdp0 avg v(dp) from=5u to=10u
let gc20 = (vout20 - vout0)/0.02
let vdpmv = vdp0*1000
echo "gc_20mv = $&gc20"
echo "vdp_mv = $&vdpmv"
.endc

.end
