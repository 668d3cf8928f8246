* ----------------------------------------------------------------------------
* avg_ota.spice  degenerated subthreshold OTA-C threshold averager
* ----------------------------------------------------------------------------

.subckt avg_ota VDD VSS INP INM OUT IAVG ON ONB

* ----------------------------------------------------------------------------
* tail mirror
* ----------------------------------------------------------------------------
* Eight diode units and four units per tail split IAVG in half. Each source
* has its own tail, so the degeneration network carries no DC current. A
* tail mismatch appears at the input multiplied by the degeneration, hence
* 400 um2 a tail.
xmd0   IAVG  IAVG  VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmd1   IAVG  IAVG  VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmd2   IAVG  IAVG  VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmd3   IAVG  IAVG  VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmd4   IAVG  IAVG  VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmd5   IAVG  IAVG  VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmd6   IAVG  IAVG  VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmd7   IAVG  IAVG  VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtp0  SP    IAVG  VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtp1  SP    IAVG  VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtp2  SP    IAVG  VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtp3  SP    IAVG  VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtm0  SM    IAVG  VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtm1  SM    IAVG  VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtm2  SM    IAVG  VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtm3  SM    IAVG  VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* input pair
* ----------------------------------------------------------------------------
* Narrow long units raise VGS above the lvt mirror VSG, so the pair stays
* saturated to within about 0.15 V of VDD.
xmip0  CA    INP   SP    VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmip1  CA    INP   SP    VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmip2  CA    INP   SP    VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmip3  CA    INP   SP    VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmim0  CB    INM   SM    VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmim1  CB    INM   SM    VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmim2  CB    INM   SM    VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmim3  CB    INM   SM    VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cascodes gated by INM hold both input drains at INM - VGS, so the pair
* sees equal VDS at every input level and the follower error stays flat.
xmna   DA    INM   CA    VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnb   OUT   INM   CB    VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ----------------------------------------------------------------------------
* degeneration
* ----------------------------------------------------------------------------
* Weak-inversion channels between SP and SM, gated by the inputs, so that
* the degeneration scales with IAVG and stays about 4 in both ranges. The
* parallel string pair expands and the series pair compresses with signal.
* Their 1:2 weighting keeps the output current within about 6 % of linear at
* 90 mV in both ranges.
xmgp0  SP    INP   GP1   VSS  sky130_fd_pr__nfet_01v8 w=0.67 l=18.67 nf=1 ad=0.194 as=0.194 pd=1.92 ps=1.92
xmgp1  GP1   INP   GP2   VSS  sky130_fd_pr__nfet_01v8 w=0.67 l=18.67 nf=1 ad=0.194 as=0.194 pd=1.92 ps=1.92
xmgp2  GP2   INP   SM    VSS  sky130_fd_pr__nfet_01v8 w=0.67 l=18.67 nf=1 ad=0.194 as=0.194 pd=1.92 ps=1.92
xmgm0  SP    INM   GM1   VSS  sky130_fd_pr__nfet_01v8 w=0.67 l=18.67 nf=1 ad=0.194 as=0.194 pd=1.92 ps=1.92
xmgm1  GM1   INM   GM2   VSS  sky130_fd_pr__nfet_01v8 w=0.67 l=18.67 nf=1 ad=0.194 as=0.194 pd=1.92 ps=1.92
xmgm2  GM2   INM   SM    VSS  sky130_fd_pr__nfet_01v8 w=0.67 l=18.67 nf=1 ad=0.194 as=0.194 pd=1.92 ps=1.92
xmsp   SP    INP   SMID  VSS  sky130_fd_pr__nfet_01v8 w=1.33 l=14 nf=1 ad=0.386 as=0.386 pd=3.24 ps=3.24
xmsm   SMID  INM   SM    VSS  sky130_fd_pr__nfet_01v8 w=1.33 l=14 nf=1 ad=0.386 as=0.386 pd=3.24 ps=3.24

* ----------------------------------------------------------------------------
* output mirror
* ----------------------------------------------------------------------------
* Eight lvt units of 100 um2 a side, four strings of two. The W/L of 0.5 a
* side keeps the diode VSG above 4 UT at 5 nA and 70 C, where a wider mirror
* leaves saturation, and below the input VGS at 50 nA and 0 C.
xmpa0a PA0   DA    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpa0b DA    DA    PA0   VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpa1a PA1   DA    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpa1b DA    DA    PA1   VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpa2a PA2   DA    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpa2b DA    DA    PA2   VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpa3a PA3   DA    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpa3b DA    DA    PA3   VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpo0a PO0   DA    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpo0b OUT   DA    PO0   VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpo1a PO1   DA    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpo1b OUT   DA    PO1   VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpo2a PO2   DA    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpo2b OUT   DA    PO2   VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpo3a PO3   DA    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpo3b OUT   DA    PO3   VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* reset switch
* ----------------------------------------------------------------------------
* Ties OUT to INP while the channel is off, so thr starts at VDD and
* approaches bbp from above. The 1 um channels limit the off leakage into
* the averaging capacitor.
xmrn   OUT   ONB   INP   VSS  sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrp   OUT   ON    INP   VDD  sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* averaging capacitor
* ----------------------------------------------------------------------------
* Twelve units of 2.47 pF give 29.7 pF, shared by both ranges.
xc0    OUT   VSS   sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc1    OUT   VSS   sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc2    OUT   VSS   sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc3    OUT   VSS   sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc4    OUT   VSS   sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc5    OUT   VSS   sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc6    OUT   VSS   sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc7    OUT   VSS   sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc8    OUT   VSS   sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc9    OUT   VSS   sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc10   OUT   VSS   sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xc11   OUT   VSS   sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* wire-load estimates
cw_da   DA    VSS  20f
cw_sp   SP    VSS  5f
cw_ca   CA    VSS  5f
cw_cb   CB    VSS  5f
cw_sm   SM    VSS  5f

.ends avg_ota
