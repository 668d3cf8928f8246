stab averager loop gain in both ranges
* ----------------------------------------------------------------------------
* stab.sp  averager follower loop broken at INM
* ----------------------------------------------------------------------------

.param fast=1

* ----------------------------------------------------------------------------
* supply, bias and input
* ----------------------------------------------------------------------------
* bbp is held at its rest level through the bb_amp load resistance.
vdd    vdd   0     {vdd}
ibias  vdd   ibias 1u
ven    en    0     {vdd}
vrange range 0     {vdd*fast}
vbbp   bbpsrc 0    {vdd-0.49}
rbbp   bbpsrc bbp  1meg

xbias  vdd 0 ibias on onb fst fstb vcas idet ibb iavg iavo isl sloff bias
xctrl  vdd 0 en range sout chip on onb fst fstb           ook_ctrl
cload  chip  0     0.5p

* bias loads, as the other blocks present them
xdet   vdd 0 ifp ifn dp dn idet vcas                      sq_det
xbb    vdd 0 dp dn bbp2 bbn2 ibb fst fstb                 bb_amp
xslc   vdd 0 bbp thr sout isl onb onb                     slicer
rifp   ifp   cm    1k
rifn   ifn   cm    1k
vcm    cm    0     {vdd/2}

* ----------------------------------------------------------------------------
* device under test
* ----------------------------------------------------------------------------
* The loop is broken at INM. The inductor closes it at DC, so the operating
* point is kept, and the capacitor carries the test signal above a few mHz.
xavg   vdd 0 bbp inm thr iavg iavo on onb  avg_ota
lbrk   thr   inm   1e12
cbrk   inm   test  1e3
vtest  test  0     dc 0 ac 1

* slicer input and wire-load estimates
cw_thr thr   0     20f
cw_bbp bbp   0     25f

.control
set failed = 0

* fast range first, then sensitive
foreach range 1 0
  alterparam fast=$range
  reset
  ac dec 40 0.1 10meg
  let loop = -v(thr)/v(inm)
  let loop_mag = mag(loop)
  let loop_phase = cph(loop)*180/pi
  meas ac ugf_hz when loop_mag=1 fall=1
  if ugf_hz > 0
    meas ac phase_deg find loop_phase at=ugf_hz
    let pm = 180 + phase_deg
    set pm_$range = "$&pm"
    set ugf_$range = "$&ugf_hz"
  else
    set failed = 1
  end
end

if $failed > 0
  echo "stab: no unity-gain crossing"
  quit 1
end
echo "pm_fast_deg = $pm_1"
echo "pm_sens_deg = $pm_0"
echo "ugf_fast_hz = $ugf_1"
echo "ugf_sens_hz = $ugf_0"
.endc
.end
