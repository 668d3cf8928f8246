packet_sens_direct  sensitive packet after a direct sensitive start
* ----------------------------------------------------------------------------
* packet_sens_direct.sp  sensitive packet, EN rising with RANGE low
* ----------------------------------------------------------------------------
* RANGE is low throughout, so thr falls from VDD on the sensitive tail
* current alone. The preamble starts 6.0 ms after EN, the stated warm-up
* of a direct sensitive start.

.include ../ip/ook_wake.spice
.include stim/packet_sens_direct.inc

.param amp  = 20m
.param fif  = 1meg

* supply, reference and control
vdd    vdd   0     {vdd}
ibias  vdd   ibias 1u
ven    en    0     pwl(0 0 20u 0 21u {vdd})
vrange range 0     0

* IF burst through 1 kohm each side
bifp   srcp  0     v = {vdd/2} + {amp/2}*v(env)*sin(6.283185307*{fif}*time)
bifn   srcn  0     v = {vdd/2} - {amp/2}*v(env)*sin(6.283185307*{fif}*time)
rsp    srcp  ifp   1k
rsn    srcn  ifn   1k

xdut   vdd 0 ifp ifn ibias en range chip ook_wake
cload  chip  0     0.5p

.control
save v(chip) v(xdut.bbp) v(xdut.thr)
tran 20n 11.1m 0 40n
wrdata chip.txt v(chip)
meas tran bbp_start find v(xdut.bbp) at=6.019m
meas tran thr_start find v(xdut.thr) at=6.019m
.endc

.end
