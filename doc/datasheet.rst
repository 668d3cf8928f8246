OOK wake-up detection channel
=============================

1. Design
---------

The channel turns a differential IF burst from the mixer into a CMOS
Manchester chip stream. A tied pair of common-source devices in weak
inversion (M1a, M1b) takes the two IF phases on its gates and detects the
square of the IF against an unsignalled replica, through a cascode into
res_high_po loads, with a capacitor across the outputs that removes the
IF. Its conversion gain follows from the Taylor coefficients of M1,
Gc = (RL/4)(g_m2 + g_ds2 c1^2 + x11 c1) v, which sets the choice of an lvt
device in weak inversion at 60 nA a unit. A resistively loaded NMOS pair
(bb_amp) amplifies the difference by 11 to 14, with a switched MIM bank
that sets the baseband pole of each range. A two-stage subthreshold OTA-C
follower (avg_ota) takes the running mean of bbp as the threshold thr, and
a comparator with hysteresis (slicer) slices bbp against it, with both trip
points above thr so that CHIP rests low with no carrier. One reference
current biases every branch. EN low holds CHIP low and turns off every
branch except the averager's output stage, whose gate floats, so current
keeps flowing while EN is low.

The decision is single-ended, so the common mode of bb_amp must stay off
bbp. The bb_amp tail is fed from a gate line that the bias block filters
(5 Mohm into about 20 pF), the tail carries source degeneration, the PMOS
gate line of the bias block is filtered as well, and each bb_amp output has
about 1 pF to VSS, which puts the common-mode pole near the differential
one. The detector then sets the decision noise in both ranges. The slicer's
idle shift and hysteresis are fractions of ISL steered into matched source
resistors of its input pair, so both trip points follow ISL, which is three
times larger in the fast range, like the decision noise. The averager's
mirrors are self-cascoded on both sides, which holds thr within 0.3 mV of
bbp at rest in both ranges.

After EN the filtered gate lines take about 0.1 to 0.2 ms to turn the
bb_amp tail on, and until then bbp sits at VDD. The bias block therefore
holds the slicer's output low (its SLOFF output into the slicer's HOLD
input) until a copy of one tail unit carries a third of that unit's final
current, 156 to 192 us after EN over the three corners (schematic bias block,
bias_op, ``signoff sim``). Without the hold, the averager's start carried
thr below bbp and CHIP pulsed for about 45 us in every warm-up.

The hold keeps CHIP low through a warm-up that starts from the DC
operating point with EN low, where every packet bench starts, which a
powered channel does not reach by waiting. When EN rises again after any
time low, or the supply ramps up with EN high, CHIP can pulse before the
preamble (failing at every corner). While EN is low the floating output stage of the averager keeps
sinking current through its reset switch and holds thr and bbp below VDD,
so bbp rises above thr when EN rises, before the hold releases
(signoff/pending, warmup_restart and en_low_current).

Every figure below says whether it comes from the model, from the
schematic, or from the extracted detector and gain stage (sq_det and
bb_amp simulated from their layouts, the other blocks as schematic), and
names the run that made it.

2. Pins
-------

The top cell ook_wake has the following ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     -
   * - IFP, IFN
     - input
     - differential IF, 1 to 10 MHz, 20 mV differential peak, each side
       driven through 1 kohm, AC-coupled inside
   * - IBIAS
     - input
     - reference current, 1.0 uA sourced into the pin from VDD
   * - EN
     - input
     - CMOS, high turns the channel on
   * - RANGE
     - input
     - CMOS, low selects sensitive (2 kb/s), high selects fast (20 kb/s)
   * - CHIP
     - output
     - CMOS chip stream, high during a mark, low while EN is low, loaded by
       0.5 pF

3. Timing
---------

The table below gives the timing at the pins. Warm-ups are the times used
by the runs named, which pass at the corners given unless a row says that
it fails. Each run names its view: extracted is the channel with sq_det
and bb_amp simulated from their layouts and the other blocks as
schematic; the averager and slicer are not drawn, so their own figures are schematic. "CI run" is the whole signoff
run named in section 5. Make targets are records of long runs
(doc/records.rst); those marked 974f8a6 were run on the design of that
commit, before the decision path was revised, and not again since.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Fast range
     - Sensitive range
     - Run
   * - Chip time
     - 25 us (20 kb/s)
     - 250 us (2 kb/s)
     - specification, used by every packet bench
   * - EN rising to the first preamble chip, RANGE held
     - 1.0 ms
     - 6.0 ms (direct start)
     - extracted: packet_fast, every corner (CI run); packet_sens_direct,
       tt at 6.32 mV and ss_cold and ff_hot at 20 mV (``make acquire-sens``,
       records of runs, section 11)
   * - Quick sensitive start, EN with RANGE high, RANGE falling 1.0 ms
       later, then the preamble
     -
     - 2.5 ms after RANGE falls, 3.5 ms after EN
     - extracted: packet_sens, tt at 20 mV (CI run); tt at 6.32 mV and
       ss_cold and ff_hot at 20 mV (``make acquire-sens``, records of runs,
       section 11)
   * - RANGE rising one chip before a fast preamble
     - the data bits decode, but thr falls at the RANGE rise and CHIP stays
       high into the preamble, so its first bits are lost (failing on the
       present circuits)
     -
     - extracted: whole-channel transients of commit 6f8f08c at tt,
       ss_cold and ff_hot, not kept as a bench (``make seq-range`` was
       last run on 974f8a6)
   * - Latency from IF chip edge to CHIP edge
     - 4.6 to 5.3 us (three corners)
     - 25.2 us (tt)
     - extracted: decoder latency of packet_fast and packet_sens (CI run)
   * - Slicer delay, 20 mV overdrive
     - 1.1 to 1.2 us
     - 2.1 to 2.5 us
     - schematic: slicer_dc, three corners (signoff sim)
   * - Slicer delay, 1 mV and 4 mV past the up trip, tt
     - 3.1, 1.8 us
     - 6.1, 3.4 us
     - schematic: model bench (``make model-records``)
   * - End of the first preamble mark after its ideal edge, 20 mV
     - 0.13 to 0.21 chip (three corners)
     - 0.15 chip (tt)
     - extracted: packet_fast and packet_sens, rows first_mark_fast and
       first_mark_sens (CI run)
   * - CHIP released after EN
     - 156 to 192 us (three corners)
     - the same
     - schematic bias block: bias_op (``signoff sim``)
   * - Averager time constant
     - 56 to 73 us
     - 722 to 918 us
     - schematic averager: model bench (fast: model runs of the
       present circuits under build/records/model_extracted_CORNER;
       sensitive: ``make model-records``), three corners
   * - CHIP while EN is low
     - held low (below 5 nV in the run)
     - held low
     - extracted: seq_en_drop, tt (``make seq-en-drop``, 974f8a6)

The threshold starts near VDD when EN rises from the DC operating point
with EN low and falls onto the rest level of bbp, so a preamble sent before it
has settled is lost. The rest level and gain of bbp are the same in both
ranges, but the averager's fold node moves at a RANGE change and carries
charge onto thr: with bbp held, switching from the fast to the sensitive
range lifts thr by 14 to 20 mV 50 us later, and the reverse change lowers
it by about 28 mV, which settles to 0.5 mV in 3.4 to 3.8 ms (schematic
averager alone, tt, ss_cold and ff_hot, a short check run while the
averager was changed and not kept as a bench). A packet at 6.32 mV sent
0.5 ms after RANGE falls was lost at tt, so the quick start waits 2.5 ms
(design failures, notes 34 and 46). When RANGE falls, the bank switches
kick bbp by about 23 mV and CHIP pulses for about 10 us (packet_sens at
tt, CI run), inside the quick start's warm-up (design failures, note 48).

Strong packets end their first mark later than 20 mV ones, because bbp
saturates at VDD and the averager slews: 0.30 to 0.43 chip after the ideal
edge at ss_cold and 0.21 to 0.26 chip at ff_hot, at 300 mV and 1 V with
+20 mV or -20 mV at the detector outputs, with no bit error (extracted,
``make acquire-strong``, records of runs, section 11). The quarter chip
that the plan asks for is not met there (design failures, note 45).

4. Operating ranges
-------------------

Both ranges are given side by side below, at tt unless noted. Sensitivity
is the IF amplitude (differential peak) at a bit-error rate of 10^-3 as the
model bench prints it (sens_fast_mv and sens_sens_mv, 100 packets of 200
data bits a point), with sq_det and bb_amp extracted (the model runs of
the present circuits kept under build/records/model_extracted_CORNER, the
same bench as the CI run), and with every block as schematic on the
circuits of commit cf20f23, before the fast IAVG was raised and the slicer
hold was added (``make model-records``). The model takes the
averager's measured poles and the slicer's measured step response. Against
seeded noisy transistor packets it is still optimistic: the transistors
made about twice the errors it predicts at 3 and 8 % BER in the fast range
at tt (records of runs, section 10), about 0.3 dB of amplitude, so the
sensitivities below are the model's and carry that caveat.

.. list-table::
   :header-rows: 1

   * - Figure
     - Fast range
     - Sensitive range
     - Source
   * - Supply current, bias included (uA)
     - 7.72
     - 5.90
     - extracted, idd, tt (CI run)
   * - Supply current with no carrier, tt, ss_cold, ff_hot (uA)
     - 7.77, 7.51, 8.04
     - 5.90, 5.71, 6.10
     - extracted, idle (CI run)
   * - Baseband -3 dB, tt (kHz)
     - 39.7
     - 4.21
     - extracted, bb_ac (signoff sim)
   * - Warm-up from EN
     - 1.0 ms
     - 3.5 ms (quick) or 6.0 ms (direct)
     - section 3
   * - Decision noise, 1 Hz to 10 MHz (mV rms, .noise estimate)
     - 1.26
     - 0.467
     - extracted, noise_split (CI run)
   * - Upward trip point above the mean at rest (mV)
     - 4.19
     - 1.79
     - trip from the schematic slicer, averager offset added, model bench
   * - Sensitivity at tt, schematic, commit cf20f23 (mV)
     - 9.10
     - 5.69
     - model
   * - Sensitivity at tt, extracted (mV)
     - 9.39
     - 5.63
     - model
   * - Sensitivity over the three corners, extracted (mV)
     - 8.44 to 10.75
     - 5.10 to 6.86
     - model
   * - Idle chip rate with noise, tt (edges a second)
     - 350, or 89 with the slicer's pole
     - 15.5, or 6.1 with the slicer's pole
     - model, Rice's formula (table below)
   * - Bit errors at 20 mV
     - 0 (every corner)
     - 0 (tt)
     - extracted, packet_fast and packet_sens (CI run)
   * - Bit errors at 10 mV, no noise
     - 0, with no stray pulse (every corner)
     -
     - extracted, packet_fast_10mv (signoff sim)

The model's sensitivity, in mV, is given per corner below. The schematic
columns are from ``make model-records`` on the circuits of commit cf20f23,
before the fast IAVG rose from 100 to 150 nA and before the slicer hold;
the extracted columns are from the model bench on the present circuits.
On the circuits of cf20f23, extraction moved the sensitivity by less than
0.3 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast, schematic
     - Fast, extracted
     - Sensitive, schematic
     - Sensitive, extracted
   * - tt
     - 9.10
     - 9.39
     - 5.69
     - 5.63
   * - ss_cold
     - 8.29
     - 8.44
     - 5.10
     - 5.10
   * - ff_hot
     - 10.72
     - 10.75
     - 6.71
     - 6.86

The sensitive range is now about 3.6 mV more sensitive than the fast range,
because its decision noise is 2.7 times lower and its trip points scale
with it. The model's bit-error rate against amplitude is drawn below for
both ranges at the three corners.

.. figure:: plots/bit_error_rate.png

   Bit-error rate against IF amplitude (model, parameters with sq_det and
   bb_amp extracted, make model-records on the circuits of commit cf20f23).
   A point with no error in 10^5 bits is drawn at half an error.

With no carrier, noise alone crosses the upward trip point now and then.
The model gives the rate of rising CHIP edges from the noise spectrum of
bbp - thr by Rice's formula, f_n exp(-T^2/2 sigma^2), with f_n the rms
bandwidth of that spectrum and T the upward trip above the rest mean. The
slicer answers short excursions only in part, so the model also gives the
rate with the slicer's fitted pole ahead of the trip. The next table gives
both, in edges a second (model bench on the present circuits, sq_det and
bb_amp extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast, Rice
     - Fast, with slicer pole
     - Sensitive, Rice
     - Sensitive, with slicer pole
   * - tt
     - 350
     - 89
     - 15.5
     - 6.1
   * - ss_cold
     - 591
     - 215
     - 22.0
     - 10.2
   * - ff_hot
     - 155
     - 20
     - 3.8
     - 1.1

These rates lie far below what a transient can count, so the model was
held to seeded noisy transistor runs at a trip lowered by a bench current
into the averager, where it predicts about 10^3 edges a second (``make
idle-rate``, records of runs, section 12). In the sensitive range the
transistor counts lie inside the Poisson interval of the plain Rice rate.
In the fast range they lie well below it and inside that of the rate with
the slicer's pole, which is therefore the better estimate there. The rate
is the price of the sensitivity, because a higher trip lowers the rate
steeply but moves the sensitivity with it.

bbp follows VDD through the bb_amp loads while thr follows it only through
the averager, so supply noise within the baseband reaches the decision
almost whole, and a rising VDD step larger than the slicer hysteresis
(section 5) makes a CHIP pulse.

5. Characteristics over corners
-------------------------------

The figures below come from the whole ``signoff run`` that .ci/run made on
a clean clone of commit 71b1629 on 2026-12-25 (extracted, "CI run"), and
the slicer hysteresis from slicer_dc on the schematic (``signoff sim``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - Detector conversion gain at 20 mV (V/V)
     - 0.575
     - 0.718
     - 0.419
     - det_gain
   * - Gc(40 mV) / Gc(20 mV)
     - 2.020
     -
     -
     - det_gain
   * - Gc(10 MHz) / Gc(1 MHz) (dB)
     - 0.03
     - 0.005
     - 0.07
     - det_gain
   * - bb_amp differential gain
     - 12.7
     - 14.2
     - 10.8
     - bb_ac
   * - Step at bbp for 20 mV (mV)
     - 72.4
     - 100.6
     - 44.7
     - snr
   * - Baseband -3 dB, fast (kHz)
     - 40.3
     - 34.1
     - 48.8
     - bb_ac
   * - Baseband -3 dB, sensitive (kHz)
     - 4.21
     - 3.52
     - 5.14
     - bb_ac
   * - SNR at the slicer input, sensitive (dB, .noise estimate)
     - 46.7
     - 48.9
     - 43.6
     - snr
   * - Averager phase margin, fast and sensitive (deg)
     - 80.0, 84.1
     - 81.0, 84.9
     - 78.8, 83.5
     - stab
   * - Slicer trip points, fast range, up and down (mV, schematic)
     - 4.20, 1.20
     - 4.32, 1.32
     - 3.93, 1.06
     - model bench
   * - Slicer trip points, sensitive range, up and down (mV, schematic)
     - 1.60, 0.28
     - 1.68, 0.34
     - 1.53, 0.20
     - model bench
   * - Decision noise, fast and sensitive (mV rms, .noise estimate)
     - 1.258, 0.467
     - 1.381, 0.502
     - 1.079, 0.416
     - noise_split
   * - Model over transistors, Gc at 20 mV (dB)
     - 0.16
     - 0.19
     - 0.13
     - model

The block benches were run once at the crossed corners (fast and hot at
1.62 V, slow and cold at 1.98 V, tt at 0 C and 70 C, and passives against
transistors) on the design of commit 974f8a6, where every row held (records
of runs, section 7); they have not been run again on the present circuits.
The conversion gain against amplitude is drawn below, the model's line with
the transistor points at 20 and 40 mV.

.. figure:: plots/conversion_gain.png

   Conversion gain at 1 MHz against IF amplitude (model and extracted,
   make plots).

.. figure:: plots/baseband_tt.png

   Baseband response at bbp to a current into the detector outputs, both
   ranges (extracted, bb_ac at tt, make plots).

.. figure:: plots/packet_fast_tt.png

   Fast-range packet at 20 mV, bbp, thr and CHIP (extracted, packet_fast at
   tt, make plots, drawn on the circuits of commit cf20f23, before the fast
   IAVG rose to 150 nA).

6. Mismatch
-----------

The residual slicer offset after the averager settles has a sigma of 3.59 %
of the step that 20 mV makes at bbp (section 5) over 30 samples at tt, and
the averager's own offset (thr - bbp at rest, fast range) a sigma of 1.90
mV over the same samples (offset, tt, 30 samples, ``signoff sim`` on the
present circuits, the bench of the slicer_offset row). The hysteresis is a
fraction of ISL into matched resistors and spreads by a sigma of 0.17 mV.

With no carrier and no noise, no mismatch sample makes more than one CHIP
edge after the warm-up, in either range, over 30 samples at tt (rows
idle_mismatch_fast and idle_mismatch_sens) and 10 samples at ss_cold and
ff_hot (``make idle-mismatch``, records of runs, section 2). That one edge
is a sample whose offset puts its rest level above the upward trip, so that
CHIP rests high: 4 of 30 samples at tt in the fast range and 8 of 30 in
the sensitive range, and 1 of 10 sensitive samples at ss_cold and ff_hot.
Such a part still decodes packets, because thr rises in the first mark,
but it gives no idle CHIP low, and its idle rate with noise is not the one
of section 4. Removing it needs the averager and the slicer to cancel their
offsets together, which this design does not do (design failures, note 43;
signoff/pending, idle_rest_high). Over five mismatch samples at ss_cold and
ff_hot the fast packet at 20 mV decodes with its first mark inside a
quarter chip (``make fast-mismatch``, records of runs, section 11).

7. Control logic
----------------

ook_ctrl decodes EN and RANGE and gates CHIP. It is kit standard cells in
the transistor runs (ip/ook_ctrl.spice) and SystemVerilog for the flow
(rtl/ook_ctrl.sv). Its function is given in the next table.

.. list-table::
   :header-rows: 1

   * - EN
     - RANGE
     - ON, ONB
     - FAST, FASTB
     - CHIP
   * - 0
     - any
     - 0, 1
     - 0, 1
     - 0
   * - 1
     - 0
     - 1, 0
     - 0, 1
     - slicer output
   * - 1
     - 1
     - 1, 0
     - 1, 0
     - slicer output

The self-checking Icarus testbench runs the RTL and a gate-level netlist
typed out of the SPICE cells against a truth-table model, with a reset
test that fails on any unknown output. The stock OpenROAD flow on
sky130hd routes the block with no violation, with a worst slack of
4.28 ns at the slow corner and 4.43 ns at the fast corner with a 5 %
derate against a 10 ns virtual clock (ctrl_sim and ctrl_flow, CI run of
commit 71b1629).

8. Layout and area
------------------

The detector and the gain stage are drawn by layout/draw.py from the kit's
own device units (``make gds``) and signed off in signoff/sq_det.toml and
signoff/bb_amp.toml (DRC, LVS and capacitance extraction). Every locked row
of the channel runs with both cells extracted. In sq_det, M1a, M1b and the
replica units are placed in common centroid with dummies at both ends, the
two cascodes side by side and the load strings interdigitated with dummy
segments. In bb_amp the input pair is in common centroid, the load strings
are interdigitated, each MIM bank is a unit array beside its switches, the
tail's source resistor lies below the tail row and the two common-mode
capacitors lie outside the output spines.
The averager, slicer, bias and logic are not drawn.

The following table gives the size of each drawn cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width x height (um)
     - Area (um2)
     - Extracted wiring (fF)
   * - sq_det
     - 266 x 218
     - 57,948
     - 3,639
   * - bb_amp
     - 127.7 x 213.3
     - 27,240
     - 1,505

The extracted capacitance replaced the wire-load estimates of the
schematic, as the next table gives (pex of signoff/sq_det.toml and
signoff/bb_amp.toml, to VSS unless noted). The bb_amp node figures are
those of its layout before the tail and the range banks were changed and
have not been read again; its total wiring above is from the present
layout (signoff run of signoff/bb_amp.toml, 2026-12-25).

.. list-table::
   :header-rows: 1

   * - Node
     - Estimate (fF)
     - Extracted (fF)
   * - IFP, IFN
     - 400
     - 223
   * - GA, GB
     - 15
     - 44 and 42, plus 15 to NS
   * - DP, DN (inside sq_det)
     - 10
     - 19
   * - NS, NR
     - 20
     - 135
   * - bb_amp TAIL
     - 10
     - 28 (71 with coupling)
   * - BANKP, BANKN
     - 20
     - 84 (858 with the 771 fF between them)

Magic also extracts capacitance between the two plates of each MIM
(1,352 fF across each Cc, 771 fF across the range bank), beside the kit's
MIM model. It is Magic's metal 4 over metal 3 overlap capacitance, about
4 % of the MIM capacitance. It lowers the extracted bandwidths by 5 to
10 %, and the extracted figures are kept as the conservative ones.

.. figure:: plots/sq_det_layout.png

   sq_det, drawn (build/gds/sq_det.gds, scripts/plot_layout.py,
   make layout-plots).

.. figure:: plots/bb_amp_layout.png

   bb_amp, drawn (build/gds/bb_amp.gds, scripts/plot_layout.py,
   make layout-plots).

The averager, slicer, bias and logic are not drawn. The whole channel is
estimated at about 0.15 mm2: the drawn cells (85,188 um2 together), the
averager at about 32,000 um2 (twice its device area, with its 16 MIM units
over the devices), the slicer at about 4,000 um2, the bias block at about
25,000 um2 (twice the area of its 8 mm of filter resistor, its MOS
capacitors and its mirrors), and the logic at 1,600 um2 (the core of its
flow run). This is an estimate from the netlists, not a drawn figure.
