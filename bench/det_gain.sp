det_gain
* ----------------------------------------------------------------------------
* det_gain.sp  detector conversion gain and IF flatness
* ----------------------------------------------------------------------------
* One run takes about 12 s of CPU at tt (four transients, 160 us in all).

.include ../ip/ook_wake.spice

.param amp=0 freq=1e6 ton=2u

* ----------------------------------------------------------------------------
* supply, reference and control, fast range
* ----------------------------------------------------------------------------
vdd    vdd   0     {vdd}
ibias  vdd   ibias 1u
ven    en    0     {vdd}
vrange range 0     {vdd}

* ----------------------------------------------------------------------------
* IF drive, 1 kohm a side, 1 us ramp
* ----------------------------------------------------------------------------
bifp   sp    0     v = {vdd/2} + 0.5*{amp}*sin(6.283185307*{freq}*(time-{ton}))*min(max((time-{ton})/1u,0),1)
bifn   sn    0     v = {vdd/2} - 0.5*{amp}*sin(6.283185307*{freq}*(time-{ton}))*min(max((time-{ton})/1u,0),1)
rifp   sp    ifp   1k
rifn   sn    ifn   1k

* ----------------------------------------------------------------------------
* detector in the channel, loaded by bb_amp
* ----------------------------------------------------------------------------
xdut   vdd 0 ifp ifn ibias en range chip ook_wake
cload  chip  0     0.5p

* nUT probe: one M1 unit at its operating current and 2 % above
ipr1   vdd   pr1   60n
ipr2   vdd   pr2   61.2n
xpr1   pr1 pr1 0 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpr2   pr2 pr2 0 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* The detector step is about 1 % of the output level, so tighten reltol.
.options reltol=1e-4

.control
save v(xdut.dp) v(xdut.dn) v(vdd) v(pr1) v(pr2)

* IF off
tran 50n 40u
let vout = v(xdut.dn) - v(xdut.dp)
meas tran vout0 avg vout from=30u to=40u
meas tran vdp0 avg v(xdut.dp) from=30u to=40u
meas tran vsup avg v(vdd) from=30u to=40u
meas tran vpr1 avg v(pr1) from=30u to=40u
meas tran vpr2 avg v(pr2) from=30u to=40u
let vrl0 = vsup - vdp0
let nut0 = (vpr2 - vpr1)/ln(1.02)
set off = "$&vout0"
set vrl = "$&vrl0"
set nut = "$&nut0"

* 20 mV at 1 MHz
alterparam amp=0.02
alterparam freq=1e6
reset
tran 5n 40u 0 10n
let vout = v(xdut.dn) - v(xdut.dp)
meas tran vout20 avg vout from=30u to=40u
set g20 = "$&vout20"

* 40 mV at 1 MHz
alterparam amp=0.04
reset
tran 5n 40u 0 10n
let vout = v(xdut.dn) - v(xdut.dp)
meas tran vout40 avg vout from=30u to=40u
set g40 = "$&vout40"

* 20 mV at 10 MHz
alterparam amp=0.02
alterparam freq=10e6
reset
tran 0.5n 40u 0 1n
let vout = v(xdut.dn) - v(xdut.dp)
meas tran vout10m avg vout from=30u to=40u
set g10m = "$&vout10m"

* figures
let gc20   = ($g20 - $off)/0.02
let gc40   = ($g40 - $off)/0.04
let gc10m  = ($g10m - $off)/0.02
let ratio  = gc40/gc20
let flat   = 20*log10(gc10m/gc20)
let vrl    = $vrl
let nut    = $nut
let hand   = vrl*0.02/(16*nut*nut)
let nutmv  = nut*1000
echo "gc_20mv = $&gc20"
echo "gc_40mv = $&gc40"
echo "gc_10mhz = $&gc10m"
echo "ratio_40_20 = $&ratio"
echo "flatness_db = $&flat"
echo "v_rl = $&vrl"
echo "n_ut_mv = $&nutmv"
echo "gc_hand = $&hand"
.endc

.end
