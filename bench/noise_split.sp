noise_split  decision noise by block, both ranges
* ----------------------------------------------------------------------------
* noise_split.sp  decision noise by block, both ranges
* ----------------------------------------------------------------------------
* A points-per-summary of 1 leaves each generator's integrated noise in the
* noise2 plot. The post script groups the generators by block.

.include ../ip/ook_wake.spice

.param fast = 1

* supply, reference and control
vdd    vdd   0     {vdd}
ibias  vdd   ibias 1u
ven    en    0     {vdd}
vrange range 0     {vdd*fast}

* IF at rest, through 1 kohm each side
vcm    cm    0     {vdd/2}
rsp    cm    ifp   1k
rsn    cm    ifn   1k

xdut   vdd 0 ifp ifn ibias en range chip ook_wake
cload  chip  0     0.5p

* noise reference source, apart from the circuit
vnref  nref  0     dc 0 ac 1
rnref  nref  0     1meg

.control
set num_threads=1
set filetype=ascii

foreach range 1 0
  alterparam fast=$range
  reset

  * short transient first, so that the operating point is the settled one
  tran 1u 200u 0 1u
  destroy all

  noise v(xdut.bbp,xdut.thr) vnref dec 20 1 10meg 1
  setplot noise2
  write noise_split_{$range}.txt all
  setplot noise1
  wrdata noise_density_$range onoise_spectrum
  destroy all
end
echo "noise_split done = 1"
.endc

.end
