bias_op
* ----------------------------------------------------------------------------
* bias_op.sp  bias currents, VCAS and enable response
* ----------------------------------------------------------------------------
* Ideal sources stand for IBIAS and for the control levels from ook_ctrl.
* Each output feeds a diode-connected nfet like the input of its block.

* ---------------------------------------------------------------- supplies
vdd    vdd    0     {vdd}
vbias  vbias  0     {vdd}
iref   vdd    ibias dc 1u

* ---------------------------------------------------------------- controls
* ON rises at 20 us from a cold start, FAST at 1 ms, both fall at 2 ms. The
* filtered gate lines settle in a few hundred us.
von    on     0     pulse(0 {vdd} 20u 10n 10n 1.98m 1)
vonb   onb    0     pulse({vdd} 0 20u 10n 10n 1.98m 1)
vfast  fast   0     pulse(0 {vdd} 1m 10n 10n 1m 1)
vfastb fastb  0     pulse({vdd} 0 1m 10n 10n 1m 1)

* ---------------------------------------------------------------- device
xdut   vbias 0 ibias on onb fast fastb vcas idet ntail iavg iavo isl sloff bias

* ---------------------------------------------------------------- loads
vmdet  idet   ldet  0
vmavg  iavg   lavg  0
vmavo  iavo   lavo  0
vmsl   isl    lsl   0
* The ISL load copies the slicer's own diode.
xldet  ldet   ldet  0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NTAIL drives one bb_amp tail unit with its share of RS, so ibb is a
* quarter of the tail current.
vmbb   vbias  lbb   0
xlbb   lbb    ntail lbs 0 sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlbr   lbs    0     0   sky130_fd_pr__res_high_po w=0.35 l=646
xlavg  lavg   lavg  0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlavo  lavo   lavo  0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsl   lsl    lsl   0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
tran 20n 2.3m 0 0.5u

* ---------------------------------------------------------------- sensitive
meas tran idet_sens  avg i(vmdet) from=0.8m to=0.95m
meas tran ibb_sens   avg i(vmbb)  from=0.8m to=0.95m
meas tran iavg_sens  avg i(vmavg) from=0.8m to=0.95m
meas tran iavo_sens  avg i(vmavo) from=0.8m to=0.95m
meas tran isl_sens   avg i(vmsl)  from=0.8m to=0.95m
meas tran vcas_sens  avg v(vcas)  from=0.8m to=0.95m
meas tran ivdd_sens  avg i(vbias) from=0.8m to=0.95m

* ---------------------------------------------------------------- fast
meas tran idet_fast  avg i(vmdet) from=1.8m to=1.95m
meas tran ibb_fast   avg i(vmbb)  from=1.8m to=1.95m
meas tran iavg_fast  avg i(vmavg) from=1.8m to=1.95m
meas tran iavo_fast  avg i(vmavo) from=1.8m to=1.95m
meas tran isl_fast   avg i(vmsl)  from=1.8m to=1.95m
meas tran vcas_fast  avg v(vcas)  from=1.8m to=1.95m
meas tran ivdd_fast  avg i(vbias) from=1.8m to=1.95m

* ---------------------------------------------------------------- disabled
* Averages from 200 us after ON falls, because the transient's numerical
* spikes would set a max.
meas tran idet_off   avg i(vmdet) from=2.2m to=2.3m
meas tran ibb_off    avg i(vmbb)  from=2.2m to=2.3m
meas tran iavg_off   avg i(vmavg) from=2.2m to=2.3m
meas tran iavo_off   avg i(vmavo) from=2.2m to=2.3m
meas tran isl_off    avg i(vmsl)  from=2.2m to=2.3m
meas tran ivdd_off   avg i(vbias) from=2.2m to=2.3m

* ---------------------------------------------------------------- start-up
* Time from ON rising to 90 % of each current, and to 0.5 V on VCAS
meas tran t_det  when i(vmdet)=0.225u rise=1 from=20u
meas tran t_avg  when i(vmavg)=9n     rise=1 from=20u
meas tran t_sl   when i(vmsl)=0.1125u rise=1 from=20u
meas tran t_bb   when i(vmbb)=0.225u  rise=1 from=20u
meas tran t_vcas when v(vcas)=0.5     rise=1 from=20u

* ---------------------------------------------------------------- slicer hold
* SLOFF must sit near VSS once the tail is up, near VDD with ON low, and
* cross half the supply after the tail current has left zero.
let hold = v(sloff) - v(vbias)/2
meas tran t_hold     when hold=0 fall=1 from=20u
meas tran sloff_sens avg v(sloff) from=0.8m to=0.95m
meas tran sloff_fast avg v(sloff) from=1.8m to=1.95m
meas tran sloff_off  avg v(sloff) from=2.2m to=2.3m
meas tran ibb_hold   find i(vmbb) when hold=0 fall=1 from=20u

let idet_sens_ua  = idet_sens * 1e6
let ibb_sens_ua   = ibb_sens * 1e6
let iavg_sens_na  = iavg_sens * 1e9
let iavo_sens_na  = iavo_sens * 1e9
let isl_sens_ua   = isl_sens * 1e6
let branch_sens_ua = -ivdd_sens * 1e6
let idet_fast_ua  = idet_fast * 1e6
let ibb_fast_ua   = ibb_fast * 1e6
let iavg_fast_na  = iavg_fast * 1e9
let iavo_fast_na  = iavo_fast * 1e9
let isl_fast_ua   = isl_fast * 1e6
let branch_fast_ua = -ivdd_fast * 1e6
let off_max_na    = max(max(max(idet_off, ibb_off), max(iavg_off, isl_off)), iavo_off) * 1e9
let branch_off_na = -ivdd_off * 1e9
echo "idet_sens_ua = $&idet_sens_ua"
echo "ibb_sens_ua = $&ibb_sens_ua"
echo "iavg_sens_na = $&iavg_sens_na"
echo "iavo_sens_na = $&iavo_sens_na"
echo "isl_sens_ua = $&isl_sens_ua"
echo "vcas_sens_v = $&vcas_sens"
echo "branch_sens_ua = $&branch_sens_ua"
echo "idet_fast_ua = $&idet_fast_ua"
echo "ibb_fast_ua = $&ibb_fast_ua"
echo "iavg_fast_na = $&iavg_fast_na"
echo "iavo_fast_na = $&iavo_fast_na"
echo "isl_fast_ua = $&isl_fast_ua"
echo "vcas_fast_v = $&vcas_fast"
echo "branch_fast_ua = $&branch_fast_ua"
echo "off_max_na = $&off_max_na"
echo "branch_off_na = $&branch_off_na"
let start_det_us  = (t_det - 20u) * 1e6
let start_avg_us  = (t_avg - 20u) * 1e6
let start_sl_us   = (t_sl - 20u) * 1e6
let start_bb_us   = (t_bb - 20u) * 1e6
let start_vcas_us = (t_vcas - 20u) * 1e6
echo "start_det_us = $&start_det_us"
echo "start_avg_us = $&start_avg_us"
echo "start_sl_us = $&start_sl_us"
echo "start_bb_us = $&start_bb_us"
echo "start_vcas_us = $&start_vcas_us"
let release_us    = (t_hold - 20u) * 1e6
let tail_share_at_release_pct = 100 * ibb_hold / ibb_sens
echo "release_us = $&release_us"
echo "tail_share_at_release_pct = $&tail_share_at_release_pct"
echo "sloff_sens_v = $&sloff_sens"
echo "sloff_fast_v = $&sloff_fast"
echo "sloff_off_v = $&sloff_off"
.endc

.end
