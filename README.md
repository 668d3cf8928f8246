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
 IBIAS --> bias --> IDET, NTAIL, IAVG, ISL, VCAS        EN, RANGE --> ook_ctrl --> ON, FAST and complements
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

The decision slices bbp against its running mean, and the common mode of
bb_amp is kept off bbp at its source: the bias block filters the gate lines
of the bb_amp tail and of its own PMOS copies, the tail is degenerated, and
each bb_amp output has about 1 pF to VSS. The decision noise is 1.24 mV
fast and 0.467 mV sensitive at tt, 98 % and 92 % of it from the detector
and the rest of the channel (``make noise-split``, extracted; it was 1.65
and 0.99 mV, with 38 % and 76 % from the bias chain and the tail, on the
design of commit 974f8a6). The slicer's trip points are fractions of ISL
times matched resistors and scale with the range.

The model bench gives a sensitivity (IF amplitude at a bit-error rate of
10^-3, sens_fast_mv and sens_sens_mv) of 9.23 mV in the fast range and
5.63 mV in the sensitive range at tt, and 8.35 to 10.97 mV and 5.10 to
6.89 mV over the three corners, with sq_det and bb_amp extracted (``make
model-records``, run on 2026-12-25). The model takes the averager's
measured poles and the slicer's step response, but seeded noisy transistor
packets still make about twice the errors it predicts (records of runs,
section 10), so these figures are optimistic by about 0.3 dB.

## Open items

The following are not met or not built and stand in signoff/pending with
their reasons and best figures. None is a locked row.

| Item | Best figure | Reason |
|---|---|---|
| trip_sigma_sens | 4.24 sigma at ff_hot (3.9 allowed) | the trip points follow the resistor corner while the sensitive-range noise falls 11 % at ff_hot; three recorded attempts, and the one that met it made the seeded idle bench show a CHIP pulse |
| model_noisy | 32 transistor errors against 16 expected (7.7 mV, fast, tt) | the model, mended twice, is still optimistic against noisy transistors; the transistors lose more marks that follow a space |
| noisy_glitches | not run | replaces hysteresis_noise: glitches of noisy fast packets 2 dB above the sensitivity |
| first_mark_late | no bit error, 1 late edge (974f8a6) | not re-run on the present decision path |
| idle_mismatch, idle_rate, macro | not built | the idle channel under mismatch, the idle chip rate at a lowered trip, and the remaining cells and the macro |

## Layout

sq_det and bb_amp are drawn by one gdstk script, layout/draw.py, from unit
devices that the PDK's own Magic generator writes (``make gds``, into
build/gds/). sq_det measures 266 x 218 um (57,948 um2) and bb_amp
127.7 x 213.3 um (27,240 um2), from the drawn GDS. Each has a configuration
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
``offset-ff-hot``, ``noise-fast``, ``sens-direct``, ``noise-split`` (the
decision noise by block at every corner) and ``noisy-packets`` (seeded
noisy packets against the model at two amplitudes a corner, about 40
minutes on 8 cores with ``make -j7``).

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
