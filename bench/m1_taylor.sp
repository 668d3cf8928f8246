m1_taylor
* ----------------------------------------------------------------------------
* m1_taylor.sp  M1 unit Taylor coefficients by finite differences
* ----------------------------------------------------------------------------

* M1 unit and a standard-threshold twin, sources and bulk on VSS
.param wu=32 lu=1

vg    g  0 0.3
vd    d  0 0.17
xm1   d  g  0 0 sky130_fd_pr__nfet_01v8_lvt w={wu} l={lu} nf=1 ad={0.29*wu} as={0.29*wu} pd={2*(wu+0.29)} ps={2*(wu+0.29)}

vgs   gs 0 0.4
vds   ds 0 0.17
xms   ds gs 0 0 sky130_fd_pr__nfet_01v8 w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Tight tolerances, because the second differences are a few percent of ID.
.options reltol=1e-6 abstol=1e-16 vntol=1e-9 gmin=1e-18

.control

* Design point: 60 nA a unit (IDET over the four-unit diode, less DIBL),
* VDS 0.17 V (VCAS 0.60 V at tt), 0.645 V on RL, 20 mV differential peak.
* The tied drains cancel the fundamental, so c1 is taken as zero.
set idu  = 60e-9
set vrl  = 0.645
set vif  = 0.02
set hg   = 0.005
set hd   = 0.025
set c1   = 0

* candidate points: L at W/L = 32, then ID at L = 1
foreach k 1 2 3 4 5 6
  if $k = 1
    set point = l05_mv
    alterparam lu=0.5
    alterparam wu=16
    set idt = $idu
  end
  if $k = 2
    set point = l1_mv
    alterparam lu=1
    alterparam wu=32
    set idt = $idu
  end
  if $k = 3
    set point = l2_mv
    alterparam lu=2
    alterparam wu=64
    set idt = $idu
  end
  if $k = 4
    set point = id30_mv
    alterparam lu=1
    alterparam wu=32
    set idt = 30e-9
  end
  if $k = 5
    set point = id120_mv
    set idt = 120e-9
  end
  if $k = 6
    set point = std_mv
    set idt = $idu
  end
  reset

  if $k = 6
    dc vgs 0.1 0.7 0.001
    let ii = -i(vds)
  else
    dc vg -0.1 0.6 0.001
    let ii = -i(vd)
  end
  meas dc vg0 when ii=$idt
  let vlo = vg0 - $hg
  let vhi = vg0 + $hg
  set vlo = "$&vlo"
  set vhi = "$&vhi"
  set vg0 = "$&vg0"

  * 3 x 3 grid, VGS inner and VDS outer
  if $k = 6
    dc vgs $vlo $vhi 0.005 vds 0.145 0.195 0.025
    let ii = -i(vds)
  else
    dc vg $vlo $vhi 0.005 vd 0.145 0.195 0.025
    let ii = -i(vd)
  end
  let id0  = ii[4]
  let gm   = (ii[5] - ii[3])/(2*$hg)
  let gds  = (ii[7] - ii[1])/(2*$hd)
  let gm2  = 0.5*(ii[5] - 2*ii[4] + ii[3])/($hg*$hg)
  let gds2 = 0.5*(ii[7] - 2*ii[4] + ii[1])/($hd*$hd)
  let x11  = (ii[8] - ii[6] - ii[2] + ii[0])/(4*$hg*$hd)
  let gmid = gm/id0
  let nut  = 1000*sqrt(id0/(2*gm2))
  let gc   = ($vrl/(8*id0))*(gm2 + gds2*$c1*$c1 + x11*$c1)*$vif
  echo "nut_$point = $&nut"

  if $k = 2
    echo "vgs = $vg0"
    echo "id = $&id0"
    echo "gm = $&gm"
    echo "gds = $&gds"
    echo "gm_id = $&gmid"
    echo "g_m2 = $&gm2"
    echo "g_ds2 = $&gds2"
    echo "x11 = $&x11"
    echo "n_ut_mv = $&nut"
    echo "gc_taylor = $&gc"
  end
end

.endc

.end
