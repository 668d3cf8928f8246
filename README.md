# OOK wake-up detection channel

Analog IP for the detection channel of a low-power wake-up receiver on SKY130
at 1.8 V. It takes a 20 mV differential IF burst (1 to 10 MHz, Manchester OOK
at 2 kb/s or 20 kb/s) from the mixer and delivers a CMOS chip stream at CHIP,
drawing 5.9 uA in the sensitive range (idd at tt, sq_det and bb_amp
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

The table gives the figures of the specification rows and of the project's
rows from the whole `signoff run` that .ci/run made on a clean clone of
commit 71b1629 on 2026-12-25 with an empty HOME. sq_det and bb_amp were
simulated from their extracted layouts and the other blocks from their
schematics; signoff's own table calls every row "on the schematic" while
any block is not drawn. The verdict of the channel's configuration is
given below the table.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| fast_packet, bit errors at 20 mV | 0 | 0 | 0 | 0 | met |
| sens_packet_tt, bit errors at 20 mV | 0 | 0 | | | met |
| fast_packet_10mv (stretch), bit errors | 0 | 0 | 0 | 0 | met |
| square_law, Gc(40 mV) / Gc(20 mV) | 1.7 to 2.3 | 2.020 | | | met |
| if_flatness, Gc(10 MHz) / Gc(1 MHz) | +-3 dB | 0.03 dB | 0.006 dB | 0.07 dB | met |
| bw_fast, -3 dB | >= 30 kHz | 40.3 kHz | 34.1 kHz | 48.8 kHz | met |
| bw_sens, -3 dB | 3 to 10 kHz | 4.21 kHz | 3.52 kHz | 5.14 kHz | met |
| snr_sens (.noise estimate) | >= 20 dB | 46.7 dB | 48.9 dB | 43.6 dB | met |
| slicer_offset, sigma of 30 samples | <= 10 % of the step that 20 mV makes at bbp (datasheet, section 5) | 3.59 % | | | met |
| avg_pm_sens | >= 60 deg | 84.1 | 84.9 | 83.5 | met |
| avg_pm_fast | >= 60 deg | 80.0 | 81.0 | 78.8 | met |
| idd_sens | <= 12 uA | 5.90 uA | | | met |
| idd_fast | <= 30 uA | 7.72 uA | | | met |
| model_gain, model over transistors | +-2 dB | 0.16 dB | 0.19 dB | 0.13 dB | met |
| ctrl_bench, failures (RTL and cell netlist) | 0 | 0 | | | met |
| ctrl_reset, unknown outputs | 0 | 0 | | | met |
| ctrl_route, violations | 0 | 0 | | | met |
| ctrl_slack_slow, ctrl_slack_fast | >= 0 ns | 4.28 ns, 4.43 ns | | | met |
| first_mark_fast, first mark after its ideal edge, 20 mV | +-0.25 chip | 0.165 | 0.210 | 0.131 | met |
| first_mark_sens, the same after the quick start | +-0.25 chip | 0.152 | | | met |
| warmup_edges_fast, CHIP edges before the preamble (from the DC operating point with EN low) | 0 | 0 | 0 | 0 | met |
| idle_mismatch_fast, _sens, most CHIP edges in a sample, no noise | <= 1 | 1, 1 (30 samples) | | | met |
| idle_rest_low_fast, _sens (stretch), samples resting high | 0 | 4 and 8 of 30 | | | missed, pending |
| decision_noise_fast (.noise, 1 Hz to 10 MHz) | <= 1.40 mV | 1.258 mV | 1.381 mV | 1.079 mV | met |
| decision_noise_sens (.noise, 1 Hz to 10 MHz) | <= 0.55 mV | 0.467 mV | 0.502 mV | 0.416 mV | met |
| bias_tail_share_fast, _sens | <= 10 % | 1.7 %, 7.2 % | 1.9 %, 6.9 % | 1.4 %, 8.3 % | met |
| avg_rest_fast, _sens, thr - bbp at rest | +-0.5 mV | -0.01, 0.20 mV | -0.01, 0.19 mV | -0.02, 0.26 mV | met |
| model_sens_fast (model, BER 1e-3) | <= 10 mV tt, <= 12 mV | 9.39 mV | 8.44 mV | 10.75 mV | met |
| model_sens_sens (model, BER 1e-3) | <= 6.5 mV tt, <= 8 mV | 5.63 mV | 5.10 mV | 6.86 mV | met |
| trip_sigma_fast, upward trip over the noise | <= 3.9 | 3.32 | 3.11 | 3.61 | met |
| trip_sigma_sens, upward trip over the noise | <= 3.9 | 3.83 | 3.70 | 4.22 | missed at ff_hot, pending |

The project's own rows of the same run hold the
glitch count of every packet bench and the idle channel with noise at 0 at
every corner. The channel's configuration ends SIGNOFF OPEN, because its
one missed row, trip_sigma_sens at ff_hot, is a project row that stands in
signoff/pending after three recorded attempts; no locked row is missed.
sq_det and bb_amp pass DRC, LVS and their own rows (SIGNOFF PASS for
signoff/sq_det.toml and signoff/bb_amp.toml). All four planted faults were
caught: the bank switches swapped in bb_amp (bw_fast), the fast-range ISL
unit of the bias block at four times its width (trip_sigma_fast), a
replica drain bus cut in the sq_det layout (lvs), and CHIP gated by RANGE
in the logic (ctrl_bench).

The decision slices bbp against its running mean, and the common mode of
bb_amp is kept off bbp at its source: the bias block filters the gate lines
of the bb_amp tail and of its own PMOS copies, the tail is degenerated, and
each bb_amp output has about 1 pF to VSS. The decision noise is 1.26 mV
fast and 0.467 mV sensitive at tt, of which the bias block and the bb_amp
tail make up 1.7 % and 7.2 % of the power (noise_split, extracted). On the
design of commit 974f8a6 it was 1.65 and 0.99 mV, with 37 % and 76 % from
the bias chain and the tail (records of runs, section 9). The slicer's trip
points are fractions of ISL times matched resistors and scale with the
range. The bias block holds the slicer's output low until the bb_amp tail
is up. The hold keeps CHIP low through a warm-up that starts from the DC
operating point with EN low, where every packet bench starts, which a
powered channel does not reach by waiting. When EN rises again after any
time low, or the supply ramps up with EN high, CHIP can pulse before the
preamble (failing at every corner).

The model bench gives a sensitivity (IF amplitude at a bit-error rate of
10^-3, sens_fast_mv and sens_sens_mv) of 9.39 mV in the fast range and
5.63 mV in the sensitive range at tt, and 8.44 to 10.75 mV and 5.10 to
6.86 mV over the three corners, with sq_det and bb_amp extracted (the run
above). Seeded noisy transistor packets made about twice the errors the
model predicts in the fast range on the circuits of commit cf20f23
(records of runs, section 10), so these figures are optimistic by about
0.3 dB there. Beside the sensitivity stands the idle chip rate with noise
at the designed trip: 350 edges a second in the fast range and 15.5 in the
sensitive range at tt by Rice's formula, or 89 and 6.1 with the slicer's
own pole, which agrees better with noisy transistor runs at a lowered trip
(datasheet, section 4; records of runs, section 12).

## Open items

The following are not met or not built and stand in signoff/pending with
their reasons and best figures. None is a locked row.

| Item | Best figure | Reason |
|---|---|---|
| trip_sigma_sens | 4.22 sigma at ff_hot (3.9 allowed) | the trip points follow the resistor corner while the sensitive-range noise falls 11 % at ff_hot; three recorded attempts, and the one that met it made the seeded idle bench show a CHIP pulse |
| model_noisy | 32 transistor errors against 16 expected (7.7 mV, fast, tt, circuits of cf20f23) | the model, mended twice, is still optimistic against noisy transistors in the fast range |
| noisy_glitches | 0 glitches at tt and ff_hot, ss_cold not run | glitches of noisy fast packets 2 dB above the sensitivity; the ss_cold run stopped on a settling check |
| first_mark_late | 0.43 chip late (ss_cold, 1 V, +20 mV), no bit error | strong marks saturate bbp while the averager slews; three recorded attempts |
| idle_rest_high | 4 and 8 of 30 samples rest with CHIP high | the residual offset exceeds the sensitive trip point; a fix needs offset cancellation |
| range_pulse | one 10 us CHIP pulse at a RANGE fall | the bank switches kick bbp; inside the quick start's warm-up |
| warmup_restart | one CHIP pulse before the preamble after EN was low for 20 us to 2 ms, two after a supply ramp (extracted, whole-channel transients of 6f8f08c) | the averager's output stage, whose gate floats while EN is low, holds thr and bbp below VDD |
| en_low_current | 0.37 to 0.45 uA besides IBIAS 2 ms after EN falls, and it keeps flowing while EN stays low (extracted, the same runs) | the same floating output stage keeps drawing current |
| range_rise | 1 or 2 of the 6 preamble bits wrong when RANGE rises one chip before a fast preamble (extracted, the same runs) | thr falls below bbp at the RANGE rise and CHIP stays high into the preamble |
| supply_step | a CHIP pulse on a +10 mV VDD step in 1 us, tt (extracted, the same runs) | bbp follows VDD through the bb_amp loads and thr only through the averager; no limit covers it |
| macro | not built | the remaining cells and the macro |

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

The sensitive packet at typical, with the quick start, which took 584 s
of simulation on the 8-core machine while other runs shared it
(2026-12-25):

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
v(chip) and prints bit_errors, preamble_ok, warmup_edges, latency_us,
glitches and first_mark_chips; a chip
time or supply of zero or less, a missing or a garbled file stops it with
one line on stderr and exit code 2:

    python3 -m ookwake.decode chip.txt --vdd 1.8 --start-us 1020 --chip-us 25 --bits 1001

Records of long runs (doc/records.rst), each a make target: ``sequences``,
``idle-mismatch``, ``idle-rate`` (the idle chip rate against the model, six
runs of about 9 minutes, ``make -j6``), ``acquisition`` (strong, offset,
mismatch and sensitive-start packets), ``crossings``, ``offset-packets``,
``strong-packets``,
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
under $PDK_ROOT, GNU make, git, and Python 3.11 with numpy, scipy, pytest,
gdstk, matplotlib (``make plots``) and klayout (``make layout-plots``), and
the project package ookwake (`python3 -m pip install .`). .ci/run installs
make and git from Debian when they are missing, and the Python modules and
the package from PyPI and the source tree. The EDA tools, signoff and the
PDK are the machine's own installs, not Debian packages at these versions.
.ci/run does not install them, and it fails when one is absent.

The wall time of each signoff run is printed by `make test`. On the 8-core
machine of the run above, with nothing else running, .ci/run took 852 s in
all, of which the signoff run of the channel took 807 s with its three
faults (344 s of it the faults).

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
