* ----------------------------------------------------------------------------
* channel.inc  channel and IF burst of the sequence benches
* ----------------------------------------------------------------------------
* The deck sets amp and includes the envelope venv, EN (ven) and RANGE
* (vrange).

.include ../../ip/ook_wake.spice

.param fif  = 1meg

* supply and reference
vdd    vdd   0     {vdd}
ibias  vdd   ibias 1u

* IF burst through 1 kohm each side
bifp   srcp  0     v = {vdd/2} + {amp/2}*v(env)*sin(6.283185307*{fif}*time)
bifn   srcn  0     v = {vdd/2} - {amp/2}*v(env)*sin(6.283185307*{fif}*time)
rsp    srcp  ifp   1k
rsn    srcn  ifn   1k

xdut   vdd 0 ifp ifn ibias en range chip ook_wake
cload  chip  0     0.5p
