# OOK wake-up detection channel

Analog IP for the detection channel of a low-power wake-up receiver on SKY130
at 1.8 V. It takes a 20 mV differential IF burst (1 to 10 MHz, Manchester OOK
at 2 kb/s or 20 kb/s) from the mixer and delivers a CMOS chip stream at CHIP,
drawing 5.8 uA in the sensitive range (idd at tt, sq_det and bb_amp
extracted, in the run below). Every block is a hand-written SPICE
subcircuit at transistor level; the control logic is sky130_fd_sc_hd cells.

```
 IFP --|Cc|--+                                            +-----------+
             +--> sq_det --> dp, dn --> bb_amp --> bbp --+->| +         |
 IFN --|Cc|--+    M1a, M1b, replica,    MIM bank   |      |  slicer   |--> sout --> ook_ctrl --> CHIP
                  cascodes, RL, Cf      by range   +--> avg_ota --> thr --| -  (hyst.) |
                                                                    +-----------+
 IBIAS --> bias --> IDET, IBB, IAVG, ISL, VCAS          EN, RANGE --> ook_ctrl --> ON, FAST and complements
```

## Results

The table gives the figures of the specification rows from the whole
`signoff run` that .ci/run made on a clean clone of commit b276ed9 on
2026-12-25, whose verdict was SIGNOFF PASS for every configuration. The
row figures equal those of the runs of commits 4d8ea04 and 00b310a to every
digit. sq_det and bb_amp were simulated from their extracted
layouts and the other blocks from their schematics. signoff's own table
calls every row "on the schematic" while any block is not drawn.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| fast_packet, bit errors at 20 mV | 0 | 0 | 0 | 0 | met |
| sens_packet_tt, bit errors at 20 mV | 0 | 0 | | | met |
| fast_packet_10mv (stretch), bit errors | 0 | 0 | 0 | 0 | met |
| square_law, Gc(40 mV) / Gc(20 mV) | 1.7 to 2.3 | 2.020 | | | met |
| if_flatness, Gc(10 MHz) / Gc(1 MHz) | +-3 dB | 0.03 dB | 0.005 dB | 0.07 dB | met |
| bw_fast, -3 dB | >= 30 kHz | 45.2 kHz | 38.3 kHz | 54.6 kHz | met |
| bw_sens, -3 dB | 3 to 10 kHz | 4.87 kHz | 4.06 kHz | 5.95 kHz | met |
| snr_sens (.noise estimate) | >= 20 dB | 44.1 dB | 46.2 dB | 41.0 dB | met |
| slicer_offset, sigma of 30 samples | <= 10 % of step | 2.84 % | | | met |
| avg_pm_sens | >= 60 deg | 83.9 | 84.7 | 83.2 | met |
| avg_pm_fast | >= 60 deg | 81.1 | 82.0 | 79.9 | met |
| idd_sens | <= 12 uA | 5.78 uA | | | met |
| idd_fast | <= 30 uA | 7.08 uA | | | met |
| model_gain, model over transistors | +-2 dB | 0.15 dB | 0.19 dB | 0.13 dB | met |
| ctrl_bench, failures (RTL and cell netlist) | 0 | 0 | | | met |
| ctrl_reset, unknown outputs | 0 | 0 | | | met |
| ctrl_route, violations | 0 | 0 | | | met |
| ctrl_slack_slow, ctrl_slack_fast | >= 0 ns | 4.28 ns, 4.43 ns | | | met |

The project's own rows of the same run hold the glitch count of every
packet bench and the idle channel at 0, with one miss: the stretch row
fast_10mv_glitches counts 2 stray CHIP pulses at ff_hot. sq_det and bb_amp
pass DRC, LVS and their own rows (SIGNOFF PASS for signoff/sq_det.toml and
signoff/bb_amp.toml), and all four planted faults were caught (a bank
switch swapped in bb_amp, the IDET mirror at four times its width, a
replica drain bus cut in the sq_det layout, and CHIP gated by RANGE in the
logic).

The model predicts a sensitivity (IF amplitude at a bit-error rate of
10^-3) of 10.9 mV in the fast range and 10.5 mV in the sensitive range at
tt, and 9.2 to 13.6 mV over the three corners, with sq_det and bb_amp
extracted (``make model-records``, doc/records.rst).

## Open items

The following are not met and stand in signoff/pending with their reasons
and best figures. None is a locked row.

| Item | Best figure | Reason |
|---|---|---|
| hysteresis_noise | 3.08 mV, 2.3 times the fast-range noise at ss_cold | the idle offset and the 10 mV stretch packet bound the upward trip point at ff_hot; three recorded attempts, best 6.20 mV at the cost of the 10 mV packet |
| fast_10mv_glitches (stretch) | 2 stray pulses at ff_hot, no bit error | the upward trip point at ff_hot sits at half the 10 mV step |
| first_mark_late | no bit error, 1 late edge | strong or offset fast packets at ss_cold end the first preamble mark about a quarter chip late; one recorded attempt (a wider fast range) cleared 40 mV but not 300 mV |

## Layout

sq_det and bb_amp are drawn by one gdstk script, layout/draw.py, from unit
devices that the PDK's own Magic generator writes (``make gds``, into
build/gds/). sq_det measures 266 x 218 um (57,948 um2) and bb_amp
123.5 x 199.0 um (24,570 um2), from the drawn GDS. Each has a configuration
of kind analog, signoff/sq_det.toml and signoff/bb_amp.toml, and the channel
configuration simulates both cells from their extracted layouts. No GDS or
extraction output is committed.

## Commands

The drawn cells, which CI builds before the sign-off, and their PNG views
in doc/plots/ (``make layout-plots`` runs ``make gds`` first, then
scripts/plot_layout.py):

    make gds
    make layout-plots

The sensitive packet at typical, about three minutes:

    make sens

The model bench at one corner, which prints the model's parameters, its
agreement with the transistors (model.gain_error_db) and its sensitivity in
each range, and the bit-error records of the model at three corners:

    signoff sim signoff/ook_wake.toml model --corner tt
    make model-records

The control logic in Icarus (RTL and the gate-level netlist of its SPICE
cells) and through the stock OpenROAD flow on sky130hd, each about a
minute:

    signoff sim signoff/ook_wake.toml ctrl_sim
    signoff sim signoff/ook_wake.toml ctrl_flow

The datasheet curves, after the model records, with ``make plots``.

The chip decoder, from any folder once the package is installed
(`python3 -m pip install .` at the root). It reads a wrdata file of time and
v(chip) and prints bit_errors, preamble_ok, latency_us and glitches; a chip
time or supply of zero or less, a missing or a garbled file stops it with
one line on stderr and exit code 2:

    python3 -m ookwake.decode chip.txt --vdd 1.8 --start-us 1020 --chip-us 25 --bits 1001

Records of long runs (doc/records.rst), each a make target: ``sequences``,
``idle-mismatch``, ``crossings``, ``offset-packets``, ``strong-packets``,
``offset-ff-hot``, ``noise-fast`` and ``sens-direct``.

The tests, which run pytest and then `signoff run` whole on every
configuration in signoff/ (CI runs this through .ci/run):

    make test

## Tools

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). Only a run whose last line is SIGNOFF PASS is signed off.
It also needs ngspice 45, Magic, Icarus Verilog, Yosys, OpenROAD with
OpenSTA and KLayout, OpenROAD-flow-scripts in $FLOW_HOME, the SKY130 PDK
under $PDK_ROOT, GNU make, and Python 3.11 with numpy, scipy, pytest,
gdstk, matplotlib (``make plots``) and klayout (``make layout-plots``), and
the project package ookwake (`python3 -m pip install .`), all of which
.ci/run installs.

The wall time of each signoff run is printed by `make test`. On the 8-core
machine of the run above .ci/run took 552 s in all, of which the signoff
run of the channel took 504 s, with its three faults.

## Contents

| Folder | What it holds |
|---|---|
| ip/ | one subcircuit a block, and the top cell ook_wake |
| rtl/ | ook_ctrl in SystemVerilog and its self-checking testbench |
| bench/ | ngspice decks, one a bench, and their generated stimuli |
| ookwake/ | chip decoder, waveform reader, the model and its command bench |
| signoff/ | sign-off configuration, the locked rows and the pending list |
| layout/ | gdstk script of the drawn cells and the Magic script of their units |
| scripts/ | packet stimuli, control-logic bench and flow, plot scripts |
| tests/ | pytest cases, case files and planted faults |
| doc/ | datasheet, design review, design failures and records of long runs |
