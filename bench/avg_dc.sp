avg_dc follower error over the input range
* ----------------------------------------------------------------------------
* avg_dc.sp  averager follower DC transfer in both ranges
* ----------------------------------------------------------------------------

.param fast=1

* ----------------------------------------------------------------------------
* supply, bias and input
* ----------------------------------------------------------------------------
* Ideal sources stand for the bias block (IAVG, IAVO), for ook_ctrl (ON, ONB) and
* for bbp, which is driven through the bb_amp load.
vdd    vdd   0     {vdd}
von    on    0     {vdd}
vonb   onb   0     0
iavg   vdd   iavg  {10n+140n*fast}
iavo   vdd   iavo  50n
vbbp   bbpsrc 0    {vdd-0.49}
rbbp   bbpsrc bbp  1meg

* The inner figures cover [VDD - 0.75, VDD - 0.15], below the top band
* where the output pull-up runs into triode.

* device under test as a follower
xavg   vdd 0 bbp thr thr iavg iavo on onb  avg_ota
cslc   thr   0     20f

.control
set num_threads=1
op
let level = v(vdd)
set top = "$&level"
let level = v(vdd)-0.55
set middle = "$&level"
let level = v(vdd)-0.75
set bottom = "$&level"
let level = v(vdd)-0.15
set upper = "$&level"

* ------------------------------------------------------------- both ranges
foreach range 1 0
  alterparam fast=$range
  reset
  op
  let rest_error = (v(thr)-v(bbp))*1e3
  set rest_$range = "$&rest_error"
  let supply = -i(vdd)*1e9
  set supply_$range = "$&supply"
  dc vbbp $bottom $top 0.005
  let error = abs(v(thr)-v(bbp))*1e3
  meas dc worst_075 max error
  meas dc worst_055 max error from=$middle to=$top
  set w075_$range = "$&worst_075"
  set w055_$range = "$&worst_055"
  meas dc worst_inner max error from=$bottom to=$upper
  set inner_$range = "$&worst_inner"
end

echo "rest_error_fast_mv = $rest_1"
echo "rest_error_sens_mv = $rest_0"
echo "idd_fast_na = $supply_1"
echo "idd_sens_na = $supply_0"
echo "error_055_fast_mv = $w055_1"
echo "error_055_sens_mv = $w055_0"
echo "error_075_fast_mv = $w075_1"
echo "error_075_sens_mv = $w075_0"
echo "error_inner_fast_mv = $inner_1"
echo "error_inner_sens_mv = $inner_0"
.endc
.end
