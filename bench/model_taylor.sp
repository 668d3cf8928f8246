model_taylor  M1 unit drain current about its operating point
* ----------------------------------------------------------------------------
* model_taylor.sp  M1 unit drain current grid for the Taylor fit
* ----------------------------------------------------------------------------
* Template of the model bench. The unit is the first M1 device of the
* detector netlist, swept about the gate and drain levels of the channel.

.include @header@

vg     g     0     @vgs@
vd     d     0     @vds@
xunit  d     g     0     0     @device@

* Tight tolerances, because the second-order terms are a few percent of ID.
.options reltol=1e-6 abstol=1e-16 vntol=1e-9 gmin=1e-18

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vg @vgs_low@ @vgs_high@ @vgs_step@ vd @vds_low@ @vds_high@ @vds_step@
let drain_current = -i(vd)
let drain_level = v(d)
wrdata taylor.txt drain_current drain_level
echo "model_taylor done = 1"
.endc

.end
