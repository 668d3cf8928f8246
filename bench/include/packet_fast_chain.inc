* ----------------------------------------------------------------------------
* packet_fast_chain.inc  channel and sources of the fast packets
* ----------------------------------------------------------------------------
* EN rises at 20 us with RANGE high and no initial condition. The preamble
* starts 1.0 ms later, the fast-range warm-up of the datasheet. The deck sets
* amp.

.include ../../ip/ook_wake.spice
.include ../stim/packet_fast.inc

.param fif  = 1meg

* supply, reference and control
vdd    vdd   0     {vdd}
ibias  vdd   ibias 1u
ven    en    0     pwl(0 0 20u 0 21u {vdd})
vrange range 0     {vdd}

* IF burst through 1 kohm each side
bifp   srcp  0     v = {vdd/2} + {amp/2}*v(env)*sin(6.283185307*{fif}*time)
bifn   srcn  0     v = {vdd/2} - {amp/2}*v(env)*sin(6.283185307*{fif}*time)
rsp    srcp  ifp   1k
rsn    srcn  ifn   1k

xdut   vdd 0 ifp ifn ibias en range chip ook_wake
cload  chip  0     0.5p
