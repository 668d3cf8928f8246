packet_sens  sensitive-range packet at 20 mV on a 1 MHz carrier
* ----------------------------------------------------------------------------
* packet_sens.sp  whole channel, sensitive-range packet
* ----------------------------------------------------------------------------
* EN rises at 20 us with RANGE high and no initial condition, RANGE falls
* 1 ms later and the preamble starts 2.5 ms after that (the quick start).
* A RANGE change steps thr by 14 to 20 mV, which takes that long to settle
* near the sensitivity.

.include ../ip/ook_wake.spice
.include stim/packet_sens.inc

.param amp  = 20m
.param fif  = 1meg

* supply, reference and control
vdd    vdd   0     {vdd}
ibias  vdd   ibias 1u
ven    en    0     pwl(0 0 20u 0 21u {vdd})
vrange range 0     pwl(0 {vdd} 1.02m {vdd} 1.021m 0)

* IF burst through 1 kohm each side
bifp   srcp  0     v = {vdd/2} + {amp/2}*v(env)*sin(6.283185307*{fif}*time)
bifn   srcn  0     v = {vdd/2} - {amp/2}*v(env)*sin(6.283185307*{fif}*time)
rsp    srcp  ifp   1k
rsn    srcn  ifn   1k

xdut   vdd 0 ifp ifn ibias en range chip ook_wake
cload  chip  0     0.5p

.control
set num_threads=1
save v(chip) v(xdut.bbp) v(xdut.thr)
tran 20n 8.6m 0 40n
wrdata chip.txt v(chip)
meas tran bbp_start find v(xdut.bbp) at=3.519m
meas tran thr_start find v(xdut.thr) at=3.519m
.endc

.end
