bb_alone  gain stage alone between detector loads and slicer load
* ----------------------------------------------------------------------------
* bb_alone.sp  bb_amp gain and bandwidth in both ranges
* ----------------------------------------------------------------------------
* The detector outputs are copies of its RL strings carrying 0.95 uA each, with
* its 4 um output capacitor across them. BBP carries the slicer and averager
* gates, stood in for by a 4.5 um MIM, as xcbal does on BBN.

.param fast=1

* ----------------------------------------------------------------------------
* supply, bias and range
* ----------------------------------------------------------------------------
vdd    vdd   0     {vdd}
* NTAIL from a copy of the bias block's tail diode and its four source units
ibb    vdd   ntail 0.25u
xmtd   ntail ntail nts   0     sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrtd0  nts   rtd1  0     sky130_fd_pr__res_high_po w=0.35 l=161.5
xrtd1  rtd1  rtd2  0     sky130_fd_pr__res_high_po w=0.35 l=161.5
xrtd2  rtd2  rtd3  0     sky130_fd_pr__res_high_po w=0.35 l=161.5
xrtd3  rtd3  0     0     sky130_fd_pr__res_high_po w=0.35 l=161.5
vfast  fast  0     {vdd*fast}
vfastb fastb 0     {vdd*(1-fast)}

* ----------------------------------------------------------------------------
* detector outputs
* ----------------------------------------------------------------------------
xrp0   vdd   rp1   0     sky130_fd_pr__res_high_po w=0.35 l=170
xrp1   rp1   rp2   0     sky130_fd_pr__res_high_po w=0.35 l=170
xrp2   rp2   rp3   0     sky130_fd_pr__res_high_po w=0.35 l=170
xrp3   rp3   dp    0     sky130_fd_pr__res_high_po w=0.35 l=170
xrn0   vdd   rn1   0     sky130_fd_pr__res_high_po w=0.35 l=170
xrn1   rn1   rn2   0     sky130_fd_pr__res_high_po w=0.35 l=170
xrn2   rn2   rn3   0     sky130_fd_pr__res_high_po w=0.35 l=170
xrn3   rn3   dn    0     sky130_fd_pr__res_high_po w=0.35 l=170
idp    dp    0     0.95u
idn    dn    0     0.95u
xcdet  dp    dn    sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* differential test current
iacp   0     dp    dc 0 ac 0.5
iacn   dn    0     dc 0 ac 0.5

* ----------------------------------------------------------------------------
* gain stage and its load
* ----------------------------------------------------------------------------
xdut   vdd 0 dp dn bbp bbn ntail fast fastb bb_amp
xcload bbp   0     sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

.control
set num_threads=1
set failed = 0

* ------------------------------------------------------------- fast range
alterparam fast=1
reset
op
set bbp_rest = "$&v(bbp)"
ac dec 40 10 10meg
let vb = mag(v(bbp))
let ref = vb[0]
let gain = mag(v(bbp)-v(bbn))[0]/mag(v(dp)-v(dn))[0]
set gain_fast = "$&gain"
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
ac dec 40 10 10meg
let vb = mag(v(bbp))
let ref = vb[0]
let gain = mag(v(bbp)-v(bbn))[0]/mag(v(dp)-v(dn))[0]
set gain_sens = "$&gain"
meas ac f3db_hz when vb=ref/sqrt(2) fall=1
if f3db_hz > 0
  let khz = f3db_hz/1e3
  set f3db_sens_khz = "$&khz"
else
  set failed = 1
end

if $failed > 0
  echo "bb_alone: a -3 dB measure failed"
  quit 1
end
echo "f3db_fast_khz = $f3db_fast_khz"
echo "f3db_sens_khz = $f3db_sens_khz"
echo "gain_fast = $gain_fast"
echo "gain_sens = $gain_sens"
echo "bbp_rest = $bbp_rest"
.endc
.end
