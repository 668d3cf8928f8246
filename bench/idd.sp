idd  supply current in both ranges, no IF
* ----------------------------------------------------------------------------
* idd.sp  supply current, bias reference included
* ----------------------------------------------------------------------------
* IBIAS is drawn from the same supply, so it is counted. Taken from a
* transient, because a failed operating point would leave the slicer
* unsettled.

.include ../ip/ook_wake.spice

* supply, reference and control
vdd    vdd   0     {vdd}
ibias  vdd   ibias 1u
ven    en    0     pwl(0 0 10u 0 11u {vdd})
vrange range 0     pwl(0 {vdd} 0.6m {vdd} 0.601m 0)

* IF at rest
rsp    cm    ifp   1k
rsn    cm    ifn   1k
vcm    cm    0     {vdd/2}

xdut   vdd 0 ifp ifn ibias en range chip ook_wake
cload  chip  0     0.5p

.control
save i(vdd)
tran 200n 1.2m
meas tran fast_avg avg i(vdd) from=0.4m to=0.6m
meas tran sens_avg avg i(vdd) from=1.0m to=1.2m
let fast_ua = -fast_avg*1e6
let sens_ua = -sens_avg*1e6
echo "fast_ua = $&fast_ua"
echo "sens_ua = $&sens_ua"
.endc

.end
