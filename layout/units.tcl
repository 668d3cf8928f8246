# ----------------------------------------------------------------------------
# units.tcl  kit device units for the drawn cells
# ----------------------------------------------------------------------------
# Run from build/gds/units. Each unit is written as NAME.gds, and draw.py
# places and wires them.

set units {
    nfet_w32_l1     sky130_fd_pr__nfet_01v8_lvt     {w 32 l 1 nf 1 m 1 guard 1 topc 1 botc 0 viagb 100}
    nfet_w16_l0p5   sky130_fd_pr__nfet_01v8_lvt     {w 16 l 0.5 nf 1 m 1 guard 1 topc 1 botc 0}
    rhp_l170_x10    sky130_fd_pr__res_high_po_0p35  {l 170 nx 10}
    rhp_l58p3_x4    sky130_fd_pr__res_high_po_0p35  {l 58.3 nx 4}
    mim_w30         sky130_fd_pr__cap_mim_m3_1      {w 30 l 30 nx 1 ny 1}
    mim_w4          sky130_fd_pr__cap_mim_m3_1      {w 4 l 4 nx 1 ny 1}
    nfet_w32_l2     sky130_fd_pr__nfet_01v8_lvt     {w 32 l 2 nf 1 m 1 guard 1 topc 1 botc 0 viagb 100}
    nfet_w2_l8      sky130_fd_pr__nfet_01v8         {w 2 l 8 nf 1 m 1 guard 1 topc 1 botc 0 viagb 100}
    nfet_w2_l0p15   sky130_fd_pr__nfet_01v8         {w 2 l 0.15 nf 1 m 1 guard 1 topc 1 botc 0 viagb 100}
    pfet_w4_l0p15   sky130_fd_pr__pfet_01v8         {w 4 l 0.15 nf 1 m 1 guard 1 topc 1 botc 0 viagb 100}
    rhp_l97_x22     sky130_fd_pr__res_high_po_0p35  {l 97 nx 22}
    mim_w16         sky130_fd_pr__cap_mim_m3_1      {w 16 l 16 nx 1 ny 1}
    mim_w28         sky130_fd_pr__cap_mim_m3_1      {w 28 l 28 nx 1 ny 1}
    mim_w22         sky130_fd_pr__cap_mim_m3_1      {w 22 l 22 nx 1 ny 1}
    rhp_l53p83_x3   sky130_fd_pr__res_high_po_0p35  {l 53.83 nx 3}
    mim_w4p5        sky130_fd_pr__cap_mim_m3_1      {w 4.5 l 4.5 nx 1 ny 1}
}

# The generator places the device at the box, so the box is set each time.
foreach {name device parameters} $units {
    load $name -silent
    box 0 0 0 0
    magic::gencell sky130::$device dev {*}$parameters
    gds write $name.gds
}
quit -noprompt
