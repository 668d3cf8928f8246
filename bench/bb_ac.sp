bb_ac  baseband response of the channel in both ranges
* ----------------------------------------------------------------------------
* bb_ac.sp  baseband gain, rest level and bandwidth
* ----------------------------------------------------------------------------

.include ../ip/ook_wake.spice

.param fast=1 offset=0

* ----------------------------------------------------------------------------
* supply, reference and control
* ----------------------------------------------------------------------------
vdd    vdd   0     {vdd}
ibias  vdd   ibias 1u
ven    en    0     {vdd}
vrange range 0     {vdd*fast}

* IF inputs at rest, each through the 1 kohm source
vcm    cm    0     {vdd/2}
rifp   cm    ifp   1k
rifn   cm    ifn   1k

xdut   vdd 0 ifp ifn ibias en range chip ook_wake
cload  chip  0     0.5p

* The offset parameter adds a skew current that puts about that many volts
* of static offset on DP - DN at tt, as detector mismatch would.
idp    xdut.dp 0       {-offset/1.35meg}
idn    xdut.dn 0       {offset/1.35meg}

* differential test current into the detector outputs
iacp   0       xdut.dp dc 0 ac 0.5
iacn   xdut.dn 0       dc 0 ac 0.5

.control
set failed = 0

* ------------------------------------------------------------- fast range
alterparam fast=1
reset
op
set bbp_rest_fast = "$&v(xdut.bbp)"
ac dec 40 10 10meg
let vb = mag(v(xdut.bbp))
let ref = vb[0]
let gain = mag(v(xdut.bbp)-v(xdut.bbn))[0]/mag(v(xdut.dp)-v(xdut.dn))[0]
set gain_fast = "$&gain"
wrdata response_fast.txt vb
meas ac f3db_hz when vb=ref/sqrt(2) fall=1
if f3db_hz > 0
  let khz = f3db_hz/1e3
  set f3db_fast_khz = "$&khz"
else
  set failed = 1
end

* ------------------------------------------------------------- sensitive range
alterparam fast=0
reset
op
set bbp_rest_sens = "$&v(xdut.bbp)"
let drop = v(vdd)-v(xdut.bbp)
set load_drop = "$&drop"
ac dec 40 10 10meg
let vb = mag(v(xdut.bbp))
let ref = vb[0]
let gain = mag(v(xdut.bbp)-v(xdut.bbn))[0]/mag(v(xdut.dp)-v(xdut.dn))[0]
set gain_sens = "$&gain"
wrdata response_sens.txt vb
meas ac f3db_hz when vb=ref/sqrt(2) fall=1
if f3db_hz > 0
  let khz = f3db_hz/1e3
  set f3db_sens_khz = "$&khz"
else
  set failed = 1
end

* ------------------------------------------------------------- static input offset
* about +20 mV on DP - DN from detector mismatch, sensitive range
alterparam offset=0.02
reset
op
set bbp_rest_offset = "$&v(xdut.bbp)"
let offset_mv = (v(xdut.dp)-v(xdut.dn))*1e3
set input_offset_mv = "$&offset_mv"
ac dec 10 10 100
let gain = mag(v(xdut.bbp)-v(xdut.bbn))[0]/mag(v(xdut.dp)-v(xdut.dn))[0]
set gain_offset = "$&gain"

if $failed > 0
  echo "bb_ac: a -3 dB measure failed"
  quit 1
end
echo "f3db_fast_khz = $f3db_fast_khz"
echo "f3db_sens_khz = $f3db_sens_khz"
echo "bbp_rest_fast = $bbp_rest_fast"
echo "bbp_rest_sens = $bbp_rest_sens"
echo "gain_fast = $gain_fast"
echo "gain_sens = $gain_sens"
echo "load_drop = $load_drop"
echo "input_offset_mv = $input_offset_mv"
echo "bbp_rest_offset = $bbp_rest_offset"
echo "gain_offset = $gain_offset"
.endc
.end
