model_ac  operating point, baseband response and noise of the channel
* ----------------------------------------------------------------------------
* model_ac.sp  operating point, AC and noise for the channel model
* ----------------------------------------------------------------------------
* Template of the model bench, which fills in the @...@ fields.

.include @header@
.include @netlist@
.include @root@/ip/ook_wake.spice

.param fast=1 drive=0

* ----------------------------------------------------------------------------
* supply, reference and control
* ----------------------------------------------------------------------------
vdd    vdd   0     {vdd}
ibias  vdd   ibias 1u
ven    en    0     {vdd}
vrange range 0     {vdd*fast}

* IF at rest through 1 kohm each side, in antiphase for the IF run
vifp   sp    0     dc {vdd/2} ac {drive/2}
vifn   sn    0     dc {vdd/2} ac {drive/2} 180
rifp   sp    ifp   1k
rifn   sn    ifn   1k

xdut   vdd 0 ifp ifn ibias en range chip ook_wake
cload  chip  0     0.5p

* differential test current into the detector outputs for the baseband runs
iacp   0       xdut.dp dc 0 ac {0.5*(1-drive)}
iacn   xdut.dn 0       dc 0 ac {0.5*(1-drive)}

* noise reference source, apart from the circuit
vnref  nref  0     dc 0 ac 1
rnref  nref  0     1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- both ranges
foreach range 1 0
  alterparam fast=$range
  alterparam drive=0
  reset

  op
  let level = v(vdd)
  echo "op_vdd_$range = $&level"
  let level = v(xdut.dp)
  echo "op_dp_$range = $&level"
  let level = v(xdut.dn)
  echo "op_dn_$range = $&level"
  let level = v(xdut.bbp)
  echo "op_bbp_$range = $&level"
  let level = v(xdut.thr)
  echo "op_thr_$range = $&level"
  let level = v(xdut.xdet.@gate_a@)
  echo "op_gate_$range = $&level"
  let level = v(xdut.xdet.@drain@)
  echo "op_drain_$range = $&level"

  ac dec 20 1 10meg
  wrdata baseband_$range v(xdut.dp) v(xdut.dn) v(xdut.bbp) v(xdut.bbn) v(xdut.thr)

  noise v(xdut.bbp,xdut.thr) vnref dec 20 1 10meg
  setplot noise1
  wrdata noise_$range onoise_spectrum
  destroy all
end

* ---------------------------------------------------------------- IF drive
alterparam fast=1
alterparam drive=1
reset
ac lin 1 1meg 1meg
wrdata input.txt v(sp) v(sn) v(xdut.xdet.@gate_a@) v(xdut.xdet.@gate_b@) v(xdut.xdet.@drain@)
echo "model_ac done = 1"
.endc

.end
