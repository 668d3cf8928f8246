* ----------------------------------------------------------------------------
* ook_wake.spice  OOK wake-up detection channel, top level
* ----------------------------------------------------------------------------

.subckt ook_wake VDD VSS IFP IFN IBIAS EN RANGE CHIP

* signal path
xdet   VDD VSS IFP IFN DP DN IDET VCAS                  sq_det
xbb    VDD VSS DP DN BBP BBN NTAIL FAST FASTB           bb_amp
xavg   VDD VSS BBP THR THR IAVG IAVO ON ONB             avg_ota
xslc   VDD VSS BBP THR SOUT ISL ONB SLOFF               slicer

* bias and control
xbias  VDD VSS IBIAS ON ONB FAST FASTB VCAS IDET NTAIL IAVG IAVO ISL SLOFF  bias
xctrl  VDD VSS EN RANGE SOUT CHIP ON ONB FAST FASTB     ook_ctrl

* wire-load estimates between blocks
cw_dp    DP    VSS 15f
cw_dn    DN    VSS 15f
cw_bbp   BBP   VSS 25f
cw_bbn   BBN   VSS 10f
cw_thr   THR   VSS 20f
cw_sout  SOUT  VSS 10f
cw_vcas  VCAS  VSS 20f
cw_idet  IDET  VSS 20f
cw_ntail NTAIL VSS 20f
cw_iavg  IAVG  VSS 20f
cw_iavo  IAVO  VSS 20f
cw_isl   ISL   VSS 20f
cw_sloff SLOFF VSS 15f
cw_on    ON    VSS 15f
cw_onb   ONB   VSS 15f
cw_fast  FAST  VSS 15f
cw_fastb FASTB VSS 15f

.ends ook_wake
