* ----------------------------------------------------------------------------
* ook_ctrl.spice  enable and range decode, chip gate
* ----------------------------------------------------------------------------
* Standard cells of sky130_fd_sc_hd; their netlists come from the PDK.

.subckt ook_ctrl VDD VSS EN RANGE SOUT CHIP ON ONB FAST FASTB

* enable levels
xon    EN         VSS VSS VDD VDD ON    sky130_fd_sc_hd__buf_2
xonb   EN         VSS VSS VDD VDD ONB   sky130_fd_sc_hd__inv_2

* range levels, fast only while enabled
xfastb EN RANGE   VSS VSS VDD VDD FASTB sky130_fd_sc_hd__nand2_2
xfast  FASTB      VSS VSS VDD VDD FAST  sky130_fd_sc_hd__inv_2

* chip gate, held low while disabled
xgate  SOUT EN    VSS VSS VDD VDD GATED sky130_fd_sc_hd__and2_1
xchip  GATED      VSS VSS VDD VDD CHIP  sky130_fd_sc_hd__buf_2

.ends ook_ctrl
