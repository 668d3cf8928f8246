* ----------------------------------------------------------------------------
* slicer.spice  comparator with hysteresis and output stage
* ----------------------------------------------------------------------------

.subckt slicer VDD VSS INP INM OUT ISL ONB

* ---------------------------------------------------------------- tail
* The tail is twice ISL. Long devices keep the ratio at low VDS.
xm0   ISL     ISL     VSS  VSS  sky130_fd_pr__nfet_01v8     w=2     l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xm5a  tail    ISL     VSS  VSS  sky130_fd_pr__nfet_01v8     w=2     l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xm5b  tail    ISL     VSS  VSS  sky130_fd_pr__nfet_01v8     w=2     l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---------------------------------------------------------------- input pair
* Weak inversion keeps the hysteresis independent of the range current. The
* body effect at the high common mode raises VGS above the load VSG, so the
* pair stays saturated with both gates at VDD. Near 96 um2 each for offset.
* The INP device is 4 % narrower, which puts about 1.5 mV of idle offset in
* both ranges.
xm1   left    INM     tail VSS  sky130_fd_pr__nfet_01v8     w=24    l=4   nf=1 ad=6.96  as=6.96  pd=48.6  ps=48.6
xm2   right   INP     shift VSS sky130_fd_pr__nfet_01v8     w=23.1  l=4   nf=1 ad=6.70  as=6.70  pd=46.8  ps=46.8

* ---------------------------------------------------------------- idle offset
* With no carrier thr settles onto bbp, so both trip points are placed above
* it. CHIP then rests low and falls back after an upset, such as a RANGE
* change. RS (6.2 kohm) on the INP source adds ISL x RS, about 0.8 mV
* sensitive and 2.3 mV fast. It follows the resistor corner, so the fast-range
* shift is largest at ss_cold, where the noise is largest, and smallest at
* ff_hot, where the 10 mV step is smallest.
xrs   shift   tail    VSS  sky130_fd_pr__res_high_po w=0.35 l=5.5

* ---------------------------------------------------------------- loads
* lvt diodes at W/L = 4 keep the load VSG near 0.43 V. The cross pair is
* 1.075 times the diode width, which sets the hysteresis near 4 mV at tt.
* A wider cross pair lifts the upward trip point at ff_hot past the 10 mV
* fast-range mark.
* Width alone sets the ratio, so both share one length.
xm3   left    left    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=16    l=4   nf=1 ad=4.64  as=4.64  pd=32.6  ps=32.6
xm4   right   right   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=16    l=4   nf=1 ad=4.64  as=4.64  pd=32.6  ps=32.6
xm6   right   left    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=17.2  l=4   nf=1 ad=4.99  as=4.99  pd=35.0  ps=35.0
xm7   left    right   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=17.2  l=4   nf=1 ad=4.99  as=4.99  pd=35.0  ps=35.0

* ---------------------------------------------------------------- second stage
* Mirrors of the loads, so its current never exceeds the tail current.
xm8   fold    left    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=8     l=2   nf=1 ad=2.32  as=2.32  pd=16.6  ps=16.6
xm9   drive   right   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=8     l=2   nf=1 ad=2.32  as=2.32  pd=16.6  ps=16.6
xm10  fold    fold    VSS  VSS  sky130_fd_pr__nfet_01v8     w=1     l=1   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xm11  drive   fold    VSS  VSS  sky130_fd_pr__nfet_01v8     w=1     l=1   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---------------------------------------------------------------- starved buffer
* Two inverters sharpen the edge for the logic input. Each is starved from
* both rails by a copy of ISL (the first at one, the second at two), so the
* through-current while drive crosses mid-rail cannot exceed it.
xm14  pstarve ISL     VSS  VSS  sky130_fd_pr__nfet_01v8     w=2     l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xm15  pstarve pstarve VDD  VDD  sky130_fd_pr__pfet_01v8     w=2     l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xm16  up1     pstarve VDD  VDD  sky130_fd_pr__pfet_01v8     w=2     l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xm17  invert  drive   up1  VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xm18  invert  drive   down1 VSS sky130_fd_pr__nfet_01v8     w=0.42  l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xm19  down1   ISL     VSS  VSS  sky130_fd_pr__nfet_01v8     w=2     l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xm20  up2     pstarve VDD  VDD  sky130_fd_pr__pfet_01v8     w=4     l=4   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xm21  OUT     invert  up2  VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xm22  OUT     invert  down2 VSS sky130_fd_pr__nfet_01v8     w=0.42  l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xm23  down2   ISL     VSS  VSS  sky130_fd_pr__nfet_01v8     w=4     l=4   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---------------------------------------------------------------- disable
* ONB shorts the ISL diode, which stops every branch, and holds OUT low.
xm12  ISL     ONB     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xm13  OUT     ONB     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

.ends slicer
