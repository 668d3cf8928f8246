* ----------------------------------------------------------------------------
* sq_det.spice  square-law detector with replica
* ----------------------------------------------------------------------------

.subckt sq_det VDD VSS IFP IFN DP DN IDET VCAS

* ----------------------------------------------------------------------------
* M1 unit and bias diode
* ----------------------------------------------------------------------------
* The unit is nfet_01v8_lvt W=32 L=1 at IDET/4, about 60 nA. The m1_taylor
* sweep (schematic, tt) gives gm/ID 28.7, g_m2 24.0 uA/V2, g_ds2 -0.056 uA/V2,
* x11 0.90 uA/V2 and nUT 35.4 mV from g_m2 (32.5 mV at ss_cold, 40.1 mV at
* ff_hot). The standard nfet_01v8 stops near 38.7 mV, which holds Gc under
* 0.55 V/V at 0.65 V on RL, and longer or lower-current units gain little
* once their gate capacitance loads Cc.
xmd0     IDET  IDET  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmd1     IDET  IDET  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmd2     IDET  IDET  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmd3     IDET  IDET  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ----------------------------------------------------------------------------
* gate bias and input coupling
* ----------------------------------------------------------------------------
* Cc is 29 pF so that about 1.1 pF of gate capacitance a side still passes
* 96 % of the IF. Rb of 59 kohm puts the high-pass near 90 kHz. Each Cc is
* sixteen 30 um units, the largest that the kit's generator draws.
xrba     IDET  GA    VSS  sky130_fd_pr__res_high_po w=0.35 l=58.3
xrbb     IDET  GB    VSS  sky130_fd_pr__res_high_po w=0.35 l=58.3
xcca0    GA    IFP   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca1    GA    IFP   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca2    GA    IFP   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca3    GA    IFP   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca4    GA    IFP   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca5    GA    IFP   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca6    GA    IFP   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca7    GA    IFP   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca8    GA    IFP   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca9    GA    IFP   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca10   GA    IFP   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca11   GA    IFP   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca12   GA    IFP   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca13   GA    IFP   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca14   GA    IFP   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcca15   GA    IFP   sky130_fd_pr__cap_mim_m3_1 w=30 l=30

xccb0    GB    IFN   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb1    GB    IFN   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb2    GB    IFN   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb3    GB    IFN   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb4    GB    IFN   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb5    GB    IFN   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb6    GB    IFN   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb7    GB    IFN   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb8    GB    IFN   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb9    GB    IFN   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb10   GB    IFN   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb11   GB    IFN   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb12   GB    IFN   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb13   GB    IFN   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb14   GB    IFN   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccb15   GB    IFN   sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ----------------------------------------------------------------------------
* M1a and M1b
* ----------------------------------------------------------------------------
* Eight units a side and sixteen in the replica keep 3 sigma of dp - dn near
* 15 to 20 mV, since 1 mV of threshold offset moves it by about 17 mV.
xm1a0    NS    GA    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm1a1    NS    GA    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm1a2    NS    GA    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm1a3    NS    GA    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm1a4    NS    GA    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm1a5    NS    GA    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm1a6    NS    GA    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm1a7    NS    GA    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

xm1b0    NS    GB    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm1b1    NS    GB    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm1b2    NS    GB    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm1b3    NS    GB    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm1b4    NS    GB    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm1b5    NS    GB    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm1b6    NS    GB    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm1b7    NS    GB    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ----------------------------------------------------------------------------
* replica
* ----------------------------------------------------------------------------
xmr0     NR    IDET  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmr1     NR    IDET  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmr2     NR    IDET  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmr3     NR    IDET  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmr4     NR    IDET  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmr5     NR    IDET  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmr6     NR    IDET  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmr7     NR    IDET  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmr8     NR    IDET  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmr9     NR    IDET  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmr10    NR    IDET  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmr11    NR    IDET  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmr12    NR    IDET  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmr13    NR    IDET  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmr14    NR    IDET  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmr15    NR    IDET  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ----------------------------------------------------------------------------
* cascodes
* ----------------------------------------------------------------------------
* lvt cascodes leave M1 at VDS 0.17 V with VCAS at 0.60 V (tt).
xmca     DP    VCAS  NS    VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcr     DN    VCAS  NR    VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ----------------------------------------------------------------------------
* loads
* ----------------------------------------------------------------------------
* Four 170 um segments a side, about 0.68 Mohm, for 0.645 V at 0.95 uA.
* The two strings are interdigitated segment by segment, with dummy
* segments at both ends.
xrla0    VDD   RA1   VSS  sky130_fd_pr__res_high_po w=0.35 l=170
xrla1    RA1   RA2   VSS  sky130_fd_pr__res_high_po w=0.35 l=170
xrla2    RA2   RA3   VSS  sky130_fd_pr__res_high_po w=0.35 l=170
xrla3    RA3   DP    VSS  sky130_fd_pr__res_high_po w=0.35 l=170

xrlr0    VDD   RR1   VSS  sky130_fd_pr__res_high_po w=0.35 l=170
xrlr1    RR1   RR2   VSS  sky130_fd_pr__res_high_po w=0.35 l=170
xrlr2    RR2   RR3   VSS  sky130_fd_pr__res_high_po w=0.35 l=170
xrlr3    RR3   DN    VSS  sky130_fd_pr__res_high_po w=0.35 l=170

* ----------------------------------------------------------------------------
* output filter
* ----------------------------------------------------------------------------
* The bb_amp inputs (about 1.4 pF a side with Miller, read from the pole)
* set most of the 190 kHz output pole, so Cf only trims it. A lighter load
* would need a larger Cf.
xcf      DP    DN    sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.ends sq_det
