* ----------------------------------------------------------------------------
* slicer.spice  comparator with hysteresis and output stage
* ----------------------------------------------------------------------------

.subckt slicer VDD VSS INP INM OUT ISL ONB HOLD

* ---------------------------------------------------------------- tail
* The tail is twice ISL. Long devices keep the ratio at low VDS.
xm0   ISL          ISL          VSS          VSS  sky130_fd_pr__nfet_01v8     w=2     l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xm5a  tail         ISL          VSS          VSS  sky130_fd_pr__nfet_01v8     w=2     l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xm5b  tail         ISL          VSS          VSS  sky130_fd_pr__nfet_01v8     w=2     l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* The output edges couple charge into the source nodes. Without this capacitor
* the common mode of the pair jumps by several mV and a high-impedance INP
* follows it, which shows as a kick between the inputs.
xc1   tail         VSS          sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---------------------------------------------------------------- input pair
* Weak inversion. The body effect at the high common mode raises VGS above
* the load VSG, so the pair stays saturated with both gates at VDD. Near
* 96 um2 each for offset.
xm1   left         INM          left_source  VSS  sky130_fd_pr__nfet_01v8     w=24    l=4   nf=1 ad=6.96  as=6.96  pd=48.6  ps=48.6
xm2   right        INP          right_source VSS  sky130_fd_pr__nfet_01v8     w=24    l=4   nf=1 ad=6.96  as=6.96  pd=48.6  ps=48.6

* ---------------------------------------------------------------- source resistors
* About 23 kohm each. A current I into one source node moves that trip
* point by I x R times the body-effect factor of the pair (near 1.2), so the
* trip points follow ISL and the resistor corner.
xr1   left_source  tail         VSS  sky130_fd_pr__res_high_po w=0.35 l=22.5
xr2   right_source tail         VSS  sky130_fd_pr__res_high_po w=0.35 l=22.5

* ---------------------------------------------------------------- loads
* lvt diodes at W/L = 4 keep the load VSG near 0.47 V. With the degenerated
* pair, each load and mirror VT error reaches the input at about 0.8 times,
* so the four devices are large for offset.
xm3   left         left         VDD          VDD  sky130_fd_pr__pfet_01v8_lvt w=32    l=8   nf=1 ad=9.28  as=9.28  pd=64.6  ps=64.6
xm4   right        right        VDD          VDD  sky130_fd_pr__pfet_01v8_lvt w=32    l=8   nf=1 ad=9.28  as=9.28  pd=64.6  ps=64.6

* ---------------------------------------------------------------- second stage
* Copies of the loads, so its current never exceeds the tail current. The
* NMOS mirror runs in moderate inversion for matching.
xm8   fold         left         VDD          VDD  sky130_fd_pr__pfet_01v8_lvt w=32    l=8   nf=1 ad=9.28  as=9.28  pd=64.6  ps=64.6
xm9   drive        right        VDD          VDD  sky130_fd_pr__pfet_01v8_lvt w=32    l=8   nf=1 ad=9.28  as=9.28  pd=64.6  ps=64.6
xm10  fold         fold         VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=16  nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xm11  drive        fold         VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=16  nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---------------------------------------------------------------- PMOS reference
* ISL in eight units, so each unit carries ISL/8.
xm14  pstarve      ISL          VSS          VSS  sky130_fd_pr__nfet_01v8     w=2     l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xm15a pstarve      pstarve      VDD          VDD  sky130_fd_pr__pfet_01v8     w=2     l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xm15b pstarve      pstarve      VDD          VDD  sky130_fd_pr__pfet_01v8     w=2     l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xm15c pstarve      pstarve      VDD          VDD  sky130_fd_pr__pfet_01v8     w=2     l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xm15d pstarve      pstarve      VDD          VDD  sky130_fd_pr__pfet_01v8     w=2     l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xm15e pstarve      pstarve      VDD          VDD  sky130_fd_pr__pfet_01v8     w=2     l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xm15f pstarve      pstarve      VDD          VDD  sky130_fd_pr__pfet_01v8     w=2     l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xm15g pstarve      pstarve      VDD          VDD  sky130_fd_pr__pfet_01v8     w=2     l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xm15h pstarve      pstarve      VDD          VDD  sky130_fd_pr__pfet_01v8     w=2     l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---------------------------------------------------------------- idle shift
* Two units (ISL/4) always go into the INP source, which puts both trip
* points above zero. With no carrier thr settles onto bbp, so CHIP rests low
* and falls back after an upset, such as a RANGE change.
xm24  right_source pstarve      VDD          VDD  sky130_fd_pr__pfet_01v8     w=2     l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xm25  right_source pstarve      VDD          VDD  sky130_fd_pr__pfet_01v8     w=2     l=4   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---------------------------------------------------------------- hysteresis
* 0.13 ISL steered to the INP source while OUT is low and to the INM source
* while it is high, so the tail current seen by the pair stays constant.
* 2.08 um against the 4 um of the shift sets the fast-range trip points near
* 4.2 and 1.2 mV. Minimum-length switches keep their gate charge small.
xm26  steer        pstarve      VDD          VDD  sky130_fd_pr__pfet_01v8     w=2.08  l=4   nf=1 ad=0.603 as=0.603 pd=4.74  ps=4.74
xm27  right_source OUT          steer        VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm28  left_source  invert       steer        VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- first inverter
* A current comparator against ISL/4 from xm16. xm18 has 0.31 times the W/L
* of xm10, the ratio of ISL/4 to the pair current (0.81 ISL), so it switches
* where drive crosses fold. Its source goes straight to VSS for that reason.
* The pull-up current still bounds the through-current.
xm16  up1          pstarve      VDD          VDD  sky130_fd_pr__pfet_01v8     w=4     l=4   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xm17  invert       drive        up1          VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xm18  invert       drive        VSS          VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=5.4 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* Another ISL/4 joins the pull-up while OUT is low. drive crosses the
* threshold slowly, and without this latch invert lingers at mid-rail, which
* raises the crowbar current here and in the and2 input fed by OUT. It adds
* about 0.1 mV of hysteresis.
xm29  assist       pstarve      VDD          VDD  sky130_fd_pr__pfet_01v8     w=4     l=4   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xm30  up1          OUT          assist       VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ---------------------------------------------------------------- output inverter
* Starved from both rails at 2 ISL.
xm20  up2          pstarve      VDD          VDD  sky130_fd_pr__pfet_01v8     w=32    l=4   nf=1 ad=9.28  as=9.28  pd=64.6  ps=64.6
xm21  OUT          invert       up2          VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xm22  OUT          invert       down2        VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xm23  down2        ISL          VSS          VSS  sky130_fd_pr__nfet_01v8     w=4     l=4   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---------------------------------------------------------------- disable
* ONB shorts the ISL diode, which stops every branch. HOLD holds OUT low,
* with ONB and after it until the bias block sees the bb_amp tail up, so the
* comparator has settled when OUT is let go. Releasing both together left a
* 0.2 us pulse on OUT as the branches started.
xm12  ISL          ONB          VSS          VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xm13  OUT          HOLD         VSS          VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

.ends slicer
