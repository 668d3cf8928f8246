* ----------------------------------------------------------------------------
* bias.spice  reference mirror with range and enable switching
* ----------------------------------------------------------------------------

.subckt bias VDD VSS IBIAS ON ONB FAST FASTB VCAS IDET NTAIL IAVG IAVO ISL SLOFF

* ---------------------------------------------------------------- reference
* Four units give the 1:4 mirror. The diode stays on IBIAS in every state, so
* the reference source always has a path. Flicker noise of this mirror reached
* the decision through every copy, so the units are 8/16, sixteen times the
* area of a 2/4 unit at the same W/L.
xmn1     IBIAS   IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8  w=8    l=16   nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2     IBIAS   IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8  w=8    l=16   nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn3     IBIAS   IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8  w=8    l=16   nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn4     IBIAS   IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8  w=8    l=16   nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------- enable
* ON low opens the NMOS gate line and pulls it to VSS, and pulls pbias to VDD.
xsn1     IBIAS   ON      ngate   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn2     ngate   ONB     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp1     pbias   ON      VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- turnaround
* 0.25 uA sets the PMOS unit (W=2 L=4) that every output copies.
xmn5     pdiode  ngate   VSS     VSS  sky130_fd_pr__nfet_01v8  w=8    l=16   nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp0     pdiode  pdiode  VDD     VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- gate line filter
* 2 Mohm into about 20 pF puts a pole near 4 kHz on pbias, so the noise of
* the reference and the turnaround leaves the fast range. The line settles
* in about 0.2 ms after EN. The capacitor is a PMOS gate to VDD, four times
* denser than MIM.
xrfp0    pdiode  rfp1    VSS  sky130_fd_pr__res_high_po w=0.35 l=538.5
xrfp1    rfp1    rfp2    VSS  sky130_fd_pr__res_high_po w=0.35 l=538.5
xrfp2    rfp2    rfp3    VSS  sky130_fd_pr__res_high_po w=0.35 l=538.5
xrfp3    rfp3    pbias   VSS  sky130_fd_pr__res_high_po w=0.35 l=538.5
xcfp0    VDD     pbias   VDD     VDD  sky130_fd_pr__pfet_01v8  w=20   l=20   nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcfp1    VDD     pbias   VDD     VDD  sky130_fd_pr__pfet_01v8  w=20   l=20   nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcfp2    VDD     pbias   VDD     VDD  sky130_fd_pr__pfet_01v8  w=20   l=20   nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcfp3    VDD     pbias   VDD     VDD  sky130_fd_pr__pfet_01v8  w=20   l=20   nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcfp4    VDD     pbias   VDD     VDD  sky130_fd_pr__pfet_01v8  w=20   l=20   nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcfp5    VDD     pbias   VDD     VDD  sky130_fd_pr__pfet_01v8  w=20   l=20   nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---------------------------------------------------------------- IDET
xmp1     IDET    pbias   VDD     VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- NTAIL
* Gate line of the bb_amp tail. The diode copies one tail unit with four
* times its source resistor, so the tail carries 4 x 0.25 uA. 5 Mohm into
* about 20 pF puts a pole near 1.6 kHz, which keeps the noise of the copy,
* the diode and everything upstream out of the sensitive range. No DC flows
* in the filter, so the line settles in about 0.5 ms after EN and does not
* move at a RANGE change.
xmp2     ntd     pbias   VDD     VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtd     ntd     ntd     nts     VSS  sky130_fd_pr__nfet_01v8  w=2    l=8    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrtd0    nts     rtd1    VSS  sky130_fd_pr__res_high_po w=0.35 l=161.5
xrtd1    rtd1    rtd2    VSS  sky130_fd_pr__res_high_po w=0.35 l=161.5
xrtd2    rtd2    rtd3    VSS  sky130_fd_pr__res_high_po w=0.35 l=161.5
xrtd3    rtd3    VSS     VSS  sky130_fd_pr__res_high_po w=0.35 l=161.5
xrft0    ntd     rft1    VSS  sky130_fd_pr__res_high_po w=0.35 l=538.5
xrft1    rft1    rft2    VSS  sky130_fd_pr__res_high_po w=0.35 l=538.5
xrft2    rft2    rft3    VSS  sky130_fd_pr__res_high_po w=0.35 l=538.5
xrft3    rft3    rft4    VSS  sky130_fd_pr__res_high_po w=0.35 l=538.5
xrft4    rft4    rft5    VSS  sky130_fd_pr__res_high_po w=0.35 l=538.5
xrft5    rft5    rft6    VSS  sky130_fd_pr__res_high_po w=0.35 l=538.5
xrft6    rft6    rft7    VSS  sky130_fd_pr__res_high_po w=0.35 l=538.5
xrft7    rft7    rft8    VSS  sky130_fd_pr__res_high_po w=0.35 l=538.5
xrft8    rft8    rft9    VSS  sky130_fd_pr__res_high_po w=0.35 l=538.5
xrft9    rft9    NTAIL   VSS  sky130_fd_pr__res_high_po w=0.35 l=538.5
* ONB empties the line at once, so the tail stops with EN.
xsn3     NTAIL   ONB     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcft0    VSS     NTAIL   VSS     VSS  sky130_fd_pr__nfet_01v8  w=20   l=20   nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcft1    VSS     NTAIL   VSS     VSS  sky130_fd_pr__nfet_01v8  w=20   l=20   nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcft2    VSS     NTAIL   VSS     VSS  sky130_fd_pr__nfet_01v8  w=20   l=20   nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcft3    VSS     NTAIL   VSS     VSS  sky130_fd_pr__nfet_01v8  w=20   l=20   nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcft4    VSS     NTAIL   VSS     VSS  sky130_fd_pr__nfet_01v8  w=20   l=20   nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcft5    VSS     NTAIL   VSS     VSS  sky130_fd_pr__nfet_01v8  w=20   l=20   nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---------------------------------------------------------------- slicer hold
* SLOFF holds the slicer's output low until the bb_amp tail is up. Until
* then bbp sits at VDD, and as the averager's own bias arrives its Miller
* node dips and carries thr 20 to 55 mV below bbp, which the slicer read as
* a mark.
* The sensor copies one tail unit (its share of the 150 kohm is 600 kohm)
* and three stacked units pull up about a third of a unit's current, so
* SLOFF falls once the tail carries a third of its final current, about
* 0.2 ms after EN. pbias does not follow RANGE, so neither does the trip.
* xsp5 holds SLOFF high while EN is low and the pull-up has no bias.
xmrs     SLOFF   NTAIL   rrs1    VSS  sky130_fd_pr__nfet_01v8  w=2    l=8    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrrs0    rrs1    rrs2    VSS  sky130_fd_pr__res_high_po w=0.35 l=161.5
xrrs1    rrs2    rrs3    VSS  sky130_fd_pr__res_high_po w=0.35 l=161.5
xrrs2    rrs3    rrs4    VSS  sky130_fd_pr__res_high_po w=0.35 l=161.5
xrrs3    rrs4    VSS     VSS  sky130_fd_pr__res_high_po w=0.35 l=161.5
xmpr1    mpr_1   pbias   VDD     VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpr2    mpr_2   pbias   mpr_1   VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpr3    SLOFF   pbias   mpr_2   VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp5     SLOFF   ON      VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- ISL
* 0.125 uA in both ranges from two units in series, and 0.25 uA more in the
* fast range. The slicer's trip points are fractions of ISL times a
* resistor, so these currents set them too. Range switches sit in the
* drains, because a gate line switched through a pass device settled too
* slowly at ss_cold. L=1 keeps their leakage at ff_hot out of the
* sensitive-range currents.
xmpsl1   mpsl_1  pbias   VDD     VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpsl2   ISL     pbias   mpsl_1  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3     slfast  pbias   VDD     VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2     ISL     FASTB   slfast  VDD  sky130_fd_pr__pfet_01v8  w=1    l=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- IAVG
* 10 nA sensitive from 25 units in series and 150 nA fast from three stacks
* of five. Stacks of the one unit set both currents, so the 15:1 ratio holds
* across the corners. At 100 nA the fast averager, slowed further by its
* mirror poles, rose too little in the first preamble mark, which then ended
* a quarter chip late at ss_cold. 200 nA left the fast decision noise at its
* budget, because the averager's peaking then reaches the passband.
xmpas1   mpas_1  pbias   VDD     VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpas2   mpas_2  pbias   mpas_1  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpas3   mpas_3  pbias   mpas_2  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpas4   mpas_4  pbias   mpas_3  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpas5   mpas_5  pbias   mpas_4  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpas6   mpas_6  pbias   mpas_5  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpas7   mpas_7  pbias   mpas_6  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpas8   mpas_8  pbias   mpas_7  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpas9   mpas_9  pbias   mpas_8  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpas10  mpas_10 pbias   mpas_9  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpas11  mpas_11 pbias   mpas_10 VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpas12  mpas_12 pbias   mpas_11 VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpas13  mpas_13 pbias   mpas_12 VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpas14  mpas_14 pbias   mpas_13 VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpas15  mpas_15 pbias   mpas_14 VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpas16  mpas_16 pbias   mpas_15 VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpas17  mpas_17 pbias   mpas_16 VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpas18  mpas_18 pbias   mpas_17 VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpas19  mpas_19 pbias   mpas_18 VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpas20  mpas_20 pbias   mpas_19 VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpas21  mpas_21 pbias   mpas_20 VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpas22  mpas_22 pbias   mpas_21 VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpas23  mpas_23 pbias   mpas_22 VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpas24  mpas_24 pbias   mpas_23 VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpas25  avsens  pbias   mpas_24 VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xmpaf1   mpaf_1  pbias   VDD     VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpaf2   mpaf_2  pbias   mpaf_1  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpaf3   mpaf_3  pbias   mpaf_2  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpaf4   mpaf_4  pbias   mpaf_3  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpaf5   avfast  pbias   mpaf_4  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpag1   mpag_1  pbias   VDD     VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpag2   mpag_2  pbias   mpag_1  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpag3   mpag_3  pbias   mpag_2  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpag4   mpag_4  pbias   mpag_3  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpag5   avfast  pbias   mpag_4  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xmpah1   mpah_1  pbias   VDD     VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpah2   mpah_2  pbias   mpah_1  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpah3   mpah_3  pbias   mpah_2  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpah4   mpah_4  pbias   mpah_3  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpah5   avfast  pbias   mpah_4  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IAVG range switches
xsp3     IAVG    FAST    avsens  VDD  sky130_fd_pr__pfet_01v8  w=1    l=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp4     IAVG    FASTB   avfast  VDD  sky130_fd_pr__pfet_01v8  w=1    l=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- IAVO
* 50 nA in both ranges from five units in series, for the output stage of
* the averager. Its bias must not follow the range, because a step in it
* moves the averager's internal level and with it thr.
xmpao1   mpao_1  pbias   VDD     VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpao2   mpao_2  pbias   mpao_1  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpao3   mpao_3  pbias   mpao_2  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpao4   mpao_4  pbias   mpao_3  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpao5   IAVO    pbias   mpao_4  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- VCAS
* 62.5 nA from four units in series. xmv1 is a diode like the detector
* cascode. xmv2 shares its gate and sits in triode, adding about 0.09 V for
* the VDS of the device under the cascode.
xmpvc1   mpvc_1  pbias   VDD     VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpvc2   mpvc_2  pbias   mpvc_1  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpvc3   mpvc_3  pbias   mpvc_2  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpvc4   VCAS    pbias   mpvc_3  VDD  sky130_fd_pr__pfet_01v8  w=2    l=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmv1     VCAS    VCAS    vmid    VSS  sky130_fd_pr__nfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmv2     vmid    VCAS    VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=4    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- wire load
cngate   ngate   VSS     20f    ; wire-load estimate
cpbias   pbias   VSS     50f    ; wire-load estimate
cntail   NTAIL   VSS     50f    ; wire-load estimate

.ends bias
