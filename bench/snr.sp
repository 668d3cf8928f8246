snr  sensitive-range SNR at the slicer input, .noise estimate
* ----------------------------------------------------------------------------
* snr.sp  step over integrated noise, sensitive range
* ----------------------------------------------------------------------------
* The noise is a .noise estimate (ngspice devices are silent in transient):
* v(bbp) - v(thr) integrated from 1 Hz to the -3 dB frequency of bbp, which
* the AC run finds from a small current into the detector outputs.

.include ../ip/ook_wake.spice

.param amp  = 20m
.param fif  = 1meg
.param fast = 0

* supply, reference and control
vdd    vdd   0     {vdd}
ibias  vdd   ibias 1u
ven    en    0     {vdd}
vrange range 0     {vdd*fast}

* IF on from 300 us, through 1 kohm each side
venv   env   0     pwl(0 0 300u 0 301u 1)
bifp   srcp  0     v = {vdd/2} + {amp/2}*v(env)*sin(6.283185307*{fif}*time)
bifn   srcn  0     v = {vdd/2} - {amp/2}*v(env)*sin(6.283185307*{fif}*time)
rsp    srcp  ifp   1k
rsn    srcn  ifn   1k

xdut   vdd 0 ifp ifn ibias en range chip ook_wake
cload  chip  0     0.5p

* noise reference source, apart from the circuit
vnref  nref  0     dc 0 ac 1
rnref  nref  0     1meg

* AC probe current into the detector outputs, zero in DC and noise
iprobe xdut.dp xdut.dn dc 0 ac 1n

.control
save v(xdut.bbp) v(xdut.thr)
tran 40n 700u 0 40n
meas tran bbp_off avg v(xdut.bbp) from=250u to=300u
meas tran bbp_on  avg v(xdut.bbp) from=600u to=700u
let step_mv = (bbp_on - bbp_off)*1e3
echo "step_mv = $&step_mv"

delete all
ac dec 40 10 10meg
meas ac gain_ref find vdb(xdut.bbp) at=100
let target = gain_ref - 3
meas ac f3db_hz when vdb(xdut.bbp)=$&target fall=1

noise v(xdut.bbp,xdut.thr) vnref dec 40 1 $&f3db_hz
setplot noise2
let noise_uv = onoise_total*1e6
let snr_db = 20*log10(abs(tran1.step_mv)*1e-3/onoise_total)
echo "noise_uv = $&noise_uv"
echo "snr_db = $&snr_db"
.endc

.end
