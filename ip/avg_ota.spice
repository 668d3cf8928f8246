* ----------------------------------------------------------------------------
* avg_ota.spice  degenerated two-stage subthreshold threshold averager
* ----------------------------------------------------------------------------

.subckt avg_ota VDD VSS INP INM OUT IAVG IAVO ON ONB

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

* keep-alive
* Two narrow units in series draw about IAVG/40 from each load diode, so the
* A side never turns fully off while thr slews down from VDD after EN. From a
* deep off state the fold recovered too late and thr landed about 8 mV below
* bbp (tt, fast range). The two currents cancel at X, and the series pair
* halves their mismatch against a single unit of the same W/L.
xmka0  CA    IAVG  KA    VSS  sky130_fd_pr__nfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmka1  KA    IAVG  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkb0  CB    IAVG  KB    VSS  sky130_fd_pr__nfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkb1  KB    IAVG  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* input pair
* ----------------------------------------------------------------------------
* Narrow long units raise VGS above the VSG of the load diodes, so the pair
* keeps its VDS with INP at VDD.
xmip0  CA    INP   SP    VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmip1  CA    INP   SP    VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmip2  CA    INP   SP    VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmip3  CA    INP   SP    VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmim0  CB    INM   SM    VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmim1  CB    INM   SM    VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmim2  CB    INM   SM    VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmim3  CB    INM   SM    VSS  sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
* load diodes and copies
* ----------------------------------------------------------------------------
* The pair drains sit on PMOS diodes and the signal is folded down to X, far
* from VDD. W/L of 4 a side keeps the diode VSG low enough for the pair VDS
* at ss_cold. Three weak-inversion mirrors carry the signal, so each has
* 1600 um2 of lower units a side for an offset sigma near 1.9 mV.
*
* Every diode and every copy of the three mirrors is a self-cascode with the
* same stack, so diode and copy keep equal drains on their lower units
* whatever the copy drain does. X rests about 100 mV above YA in the
* sensitive range, which left about 3 mV of offset with single devices. The
* upper units are short, 20 times the W/L of the lower ones, to keep their
* gate load on CA, CB and YA small. More load there delays the fold when thr
* lands on bbp after EN, and thr then overshoots below bbp.

* CA diode
xmpa0   PAMID CA    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpa1   PAMID CA    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpa2   PAMID CA    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpa3   PAMID CA    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpa4   PAMID CA    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpa5   PAMID CA    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpa6   PAMID CA    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpa7   PAMID CA    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpau0  CA    CA    PAMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpau1  CA    CA    PAMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpau2  CA    CA    PAMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpau3  CA    CA    PAMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpau4  CA    CA    PAMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpau5  CA    CA    PAMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpau6  CA    CA    PAMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpau7  CA    CA    PAMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CB diode
xmpb0   PBMID CB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpb1   PBMID CB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpb2   PBMID CB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpb3   PBMID CB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpb4   PBMID CB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpb5   PBMID CB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpb6   PBMID CB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpb7   PBMID CB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpbu0  CB    CB    PBMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpbu1  CB    CB    PBMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpbu2  CB    CB    PBMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpbu3  CB    CB    PBMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpbu4  CB    CB    PBMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpbu5  CB    CB    PBMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpbu6  CB    CB    PBMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpbu7  CB    CB    PBMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CA copy into the fold
xmqa0   QAMID CA    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqa1   QAMID CA    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqa2   QAMID CA    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqa3   QAMID CA    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqa4   QAMID CA    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqa5   QAMID CA    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqa6   QAMID CA    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqa7   QAMID CA    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqau0  YA    CA    QAMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqau1  YA    CA    QAMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqau2  YA    CA    QAMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqau3  YA    CA    QAMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqau4  YA    CA    QAMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqau5  YA    CA    QAMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqau6  YA    CA    QAMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqau7  YA    CA    QAMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CB copy into X
xmqb0   QBMID CB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqb1   QBMID CB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqb2   QBMID CB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqb3   QBMID CB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqb4   QBMID CB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqb5   QBMID CB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqb6   QBMID CB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqb7   QBMID CB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqbu0  X     CB    QBMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqbu1  X     CB    QBMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqbu2  X     CB    QBMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqbu3  X     CB    QBMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqbu4  X     CB    QBMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqbu5  X     CB    QBMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqbu6  X     CB    QBMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqbu7  X     CB    QBMID VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ----------------------------------------------------------------------------
* fold mirror
* ----------------------------------------------------------------------------
* The upper units are low-VT, so the lower drains sit near 100 mV with only
* eight short upper units a side.

* YA diode
xmya0   YAMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmya1   YAMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmya2   YAMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmya3   YAMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmya4   YAMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmya5   YAMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmya6   YAMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmya7   YAMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmya8   YAMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmya9   YAMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmya10  YAMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmya11  YAMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmya12  YAMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmya13  YAMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmya14  YAMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmya15  YAMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyau0  YA    YA    YAMID VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyau1  YA    YA    YAMID VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyau2  YA    YA    YAMID VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyau3  YA    YA    YAMID VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyau4  YA    YA    YAMID VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyau5  YA    YA    YAMID VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyau6  YA    YA    YAMID VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyau7  YA    YA    YAMID VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* YA copy into X
xmyx0   YXMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyx1   YXMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyx2   YXMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyx3   YXMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyx4   YXMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyx5   YXMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyx6   YXMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyx7   YXMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyx8   YXMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyx9   YXMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyx10  YXMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyx11  YXMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyx12  YXMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyx13  YXMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyx14  YXMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyx15  YXMID YA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyxu0  X     YA    YXMID VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyxu1  X     YA    YXMID VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyxu2  X     YA    YXMID VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyxu3  X     YA    YXMID VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyxu4  X     YA    YXMID VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyxu5  X     YA    YXMID VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyxu6  X     YA    YXMID VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmyxu7  X     YA    YXMID VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* output stage
* ----------------------------------------------------------------------------
* Common-source NMOS on X with a PMOS source of 4 IAVO (200 nA) in both
* ranges, 1.3 times the fast IAVG. With INP at VDD the source goes into triode and X turns the NMOS
* down, so OUT reaches the rail with the loop gain intact. A stage current
* that followed IAVG moved X by about 80 mV at a range change, and the
* Miller capacitor carried that step onto thr. The NMOS matches the fold
* diode in density in the fast range, so X rests at the YA level there and
* about 100 mV above it in the sensitive range, where the stacked mirrors
* leave about 0.2 mV of offset, thr above bbp. A stage current well under
* IAVG brings the Miller zero too close to the crossing.
xmno0  OUT   X     VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmno1  OUT   X     VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmno2  OUT   X     VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmno3  OUT   X     VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmno4  OUT   X     VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmno5  OUT   X     VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmno6  OUT   X     VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmno7  OUT   X     VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmno8  OUT   X     VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmno9  OUT   X     VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmno10 OUT   X     VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmno11 OUT   X     VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmno12 OUT   X     VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmno13 OUT   X     VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmno14 OUT   X     VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmno15 OUT   X     VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpo0  OUT   PO    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpo1  OUT   PO    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpo2  OUT   PO    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpo3  OUT   PO    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pull-up bias at IAVO/2, the same in both ranges
xmdo0  IAVO  IAVO  VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmdo1  IAVO  IAVO  VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmdo2  IAVO  IAVO  VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmdo3  IAVO  IAVO  VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnr0  PO    IAVO  VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnr1  PO    IAVO  VSS   VSS  sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpr0  PO    PO    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpr1  PO    PO    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* reset switch
* ----------------------------------------------------------------------------
* Ties OUT to INP while the channel is off, so thr approaches bbp from
* above after EN. X floats while off, and the output NMOS can keep sinking
* current through the switch, which holds OUT and INP below VDD. The DC
* operating point puts X at VSS, and only from that state does thr start
* at VDD; X loses its charge only by leakage, so waiting with EN low does
* not reach it. The 1 um channels limit the off leakage into OUT.
xmrn   OUT   ONB   INP   VSS  sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrp   OUT   ON    INP   VDD  sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* averaging capacitor
* ----------------------------------------------------------------------------
* Sixteen units of 1.82 pF give 29.1 pF, shared by both ranges. It is the
* Miller capacitor from X to OUT, so the time constant is still C over the
* pair Gm. Units are 30 um, the largest that the PDK generator draws, with
* the bottom plate (c1) on OUT, the low-impedance side.
xc0     X     OUT   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1     X     OUT   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2     X     OUT   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3     X     OUT   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4     X     OUT   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5     X     OUT   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc6     X     OUT   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc7     X     OUT   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc8     X     OUT   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc9     X     OUT   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc10    X     OUT   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc11    X     OUT   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc12    X     OUT   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc13    X     OUT   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc14    X     OUT   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc15    X     OUT   sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire-load estimates
cw_x    X     VSS  20f
cw_ya   YA    VSS  5f
cw_po   PO    VSS  5f
cw_sp   SP    VSS  5f
cw_ca   CA    VSS  5f
cw_cb   CB    VSS  5f
cw_sm   SM    VSS  5f

.ends avg_ota
