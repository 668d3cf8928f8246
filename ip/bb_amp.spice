* ----------------------------------------------------------------------------
* bb_amp.spice  baseband gain stage with range banks
* ----------------------------------------------------------------------------

.subckt bb_amp VDD VSS DP DN BBP BBN NTAIL FAST FASTB

* ----------------------------------------------------------------------------
* loads
* ----------------------------------------------------------------------------
* Ten 97 um segments a side, about 0.97 Mohm, for a 0.49 V drop at 0.5 uA.
* The two strings are interdigitated segment by segment, with dummy
* segments at both ends.
xrlp0  VDD   rp1   VSS  sky130_fd_pr__res_high_po w=0.35 l=97
xrlp1  rp1   rp2   VSS  sky130_fd_pr__res_high_po w=0.35 l=97
xrlp2  rp2   rp3   VSS  sky130_fd_pr__res_high_po w=0.35 l=97
xrlp3  rp3   rp4   VSS  sky130_fd_pr__res_high_po w=0.35 l=97
xrlp4  rp4   rp5   VSS  sky130_fd_pr__res_high_po w=0.35 l=97
xrlp5  rp5   rp6   VSS  sky130_fd_pr__res_high_po w=0.35 l=97
xrlp6  rp6   rp7   VSS  sky130_fd_pr__res_high_po w=0.35 l=97
xrlp7  rp7   rp8   VSS  sky130_fd_pr__res_high_po w=0.35 l=97
xrlp8  rp8   rp9   VSS  sky130_fd_pr__res_high_po w=0.35 l=97
xrlp9  rp9   BBP   VSS  sky130_fd_pr__res_high_po w=0.35 l=97

xrln0  VDD   rn1   VSS  sky130_fd_pr__res_high_po w=0.35 l=97
xrln1  rn1   rn2   VSS  sky130_fd_pr__res_high_po w=0.35 l=97
xrln2  rn2   rn3   VSS  sky130_fd_pr__res_high_po w=0.35 l=97
xrln3  rn3   rn4   VSS  sky130_fd_pr__res_high_po w=0.35 l=97
xrln4  rn4   rn5   VSS  sky130_fd_pr__res_high_po w=0.35 l=97
xrln5  rn5   rn6   VSS  sky130_fd_pr__res_high_po w=0.35 l=97
xrln6  rn6   rn7   VSS  sky130_fd_pr__res_high_po w=0.35 l=97
xrln7  rn7   rn8   VSS  sky130_fd_pr__res_high_po w=0.35 l=97
xrln8  rn8   rn9   VSS  sky130_fd_pr__res_high_po w=0.35 l=97
xrln9  rn9   BBN   VSS  sky130_fd_pr__res_high_po w=0.35 l=97

* ----------------------------------------------------------------------------
* input pair
* ----------------------------------------------------------------------------
* Four lvt units a side, deep in weak inversion for the highest gm/ID.
* 256 um2 a side keeps the pair offset small beside the detector offset.
xmp0     BBP   DP    TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmp1     BBP   DP    TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmp2     BBP   DP    TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmp3     BBP   DP    TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmn0     BBN   DN    TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmn1     BBN   DN    TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmn2     BBN   DN    TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmn3     BBN   DN    TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ----------------------------------------------------------------------------
* tail
* ----------------------------------------------------------------------------
* Four units on the filtered gate line NTAIL give 1.0 uA. RS drops about
* 0.15 V and cuts the tail's own noise current about fourfold. More drop
* would take the tail out of saturation at ss_cold with a strong mark.
xmt0     TAIL  NTAIL TS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt1     TAIL  NTAIL TS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2     TAIL  NTAIL TS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt3     TAIL  NTAIL TS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs      TS    VSS   VSS  sky130_fd_pr__res_high_po w=0.35 l=161.5

* ----------------------------------------------------------------------------
* fast-range capacitor
* ----------------------------------------------------------------------------
* Differential and always connected. Each capacitor is paired with one of
* opposite orientation so that the bottom-plate load is equal on both outputs.
xcf0     BBP   BBN   sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcf1     BBN   BBP   sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ----------------------------------------------------------------------------
* sensitive-range bank
* ----------------------------------------------------------------------------
* Switched in while FAST is low. One gate on each side keeps the bank symmetric.
xsnp     BBP   FASTB BANKP VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspp     BBP   FAST  BANKP VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnn     BBN   FASTB BANKN VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspn     BBN   FAST  BANKN VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs0     BANKP BANKN sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcs1     BANKN BANKP sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcs2     BANKP BANKN sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcs3     BANKN BANKP sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcs4     BANKP BANKN sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcs5     BANKN BANKP sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcs6     BANKP BANKN sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcs7     BANKN BANKP sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcs8     BANKP BANKN sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcs9     BANKN BANKP sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcs10    BANKP BANKN sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcs11    BANKN BANKP sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* ----------------------------------------------------------------------------
* output balance
* ----------------------------------------------------------------------------
* Matches the slicer and averager gate load that BBP carries alone.
xcbal    BBN   VSS   sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* ----------------------------------------------------------------------------
* common-mode capacitors
* ----------------------------------------------------------------------------
* About 1 pF from each output to VSS sets a common-mode pole near 150 kHz,
* which the differential banks do not give. Tail noise reaches both outputs
* alike, and the single-ended decision would see it up to the MHz range.
xcgp     BBP   VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcgn     BBN   VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends bb_amp
