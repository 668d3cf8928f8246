Records of long runs
====================

These runs are too long or too many for CI and are make targets, each a
``signoff sim`` run whose output goes under build/records/. All were run on
2026-12-25 on the design of this commit, with sq_det and bb_amp extracted
(``make gds`` first) and the averager, slicer, bias and logic as schematic.
They are run again whenever the circuit moves. A packet counts as decoded
when the decoder reports no bit error and a high first preamble chip.

1. Sequences on the whole channel
---------------------------------

The sequences run at tt unless the table says otherwise. Their results are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Make target
     - Sequence
     - Bit errors
     - Glitches
     - Notes
   * - ``seq-thr-rail``
     - thr held at VSS until EN rises, then a fast packet
     - 0
     - 0
     - thr 1.3065 V against bbp 1.3062 V at the preamble
   * - ``seq-thr-rail``
     - thr held at VDD until EN rises, then a fast packet
     - 0
     - 0
     - as above
   * - ``seq-range``
     - fast to sensitive, RANGE falls one 250 us chip before the preamble
     - 0
     - 0
     - thr 29 mV above bbp at the preamble, latency 24.9 us
   * - ``seq-range``
     - sensitive to fast, RANGE rises one 25 us chip before the preamble
     - 0
     - 0
     - latency 5.5 us
   * - ``seq-en-drop``
     - EN low for 100 us inside the data of a fast packet, second packet
       0.95 ms after EN returns
     - 0
     - 0
     - CHIP at most 4.7 nV while EN is low, second packet decoded
   * - ``fast-long``
     - fast packet of 12 data bits (110010101110)
     - 0
     - 0
     -
   * - ``sens-corners``
     - sensitive packet at ss_cold
     - 0
     - 0
     - latency 30.3 us
   * - ``sens-corners``
     - sensitive packet at ff_hot
     - 0
     - 0
     - latency 25.3 us
   * - ``fast-mismatch``
     - fast packet, five mismatch samples at ss_cold
     - 0
     - 0 to 1
     - one sample shows one stray edge (section 3)
   * - ``fast-mismatch``
     - fast packet, five mismatch samples at ff_hot
     - 0
     - 0
     -

With the single-stage averager, the first of these sequences failed: thr
stayed at 0.143 V after it had been held at VSS and all four bits were lost
(design failures, note 17). The two-stage averager recovers from either
rail.

2. Idle channel with mismatch
-----------------------------

``make idle-mismatch`` runs the idle bench at tt with five mismatch
samples, noise injected to match .noise in each range, counting from 8 ms
after RANGE falls in the sensitive range. All five samples gave no CHIP
edge and CHIP low throughout in both ranges, with bbp - thr at rest between
-1.3 and 1.5 mV in the fast range and thr 1.7 to 4.4 mV above bbp in the
sensitive range. With counting from 6 ms one sample still drifted by
0.72 mV across the window and stopped on the bench's settling check
(design failures, note 24).

3. Fast packets with a detector offset and strong fast packets
--------------------------------------------------------------

``make offset-packets`` runs packet_fast_offset, the fast packet at 20 mV
with a static offset of +20 mV and -20 mV put on dp - dn by a skew current
into the detector outputs, the 3 sigma budget of the detector mismatch.
``make strong-packets`` runs packet_fast at ss_cold with 40 mV and 300 mV.
The following table gives the results.

.. list-table::
   :header-rows: 1

   * - Corner
     - Case
     - Bit errors
     - Glitches
     - bbp at preamble (V)
   * - ss_cold
     - offset +20 mV
     - 0
     - 1
     - 0.949
   * - ss_cold
     - offset -20 mV
     - 0
     - 0
     - 1.253
   * - ff_hot
     - offset +20 mV
     - 0
     - 0
     - 1.421
   * - ff_hot
     - offset -20 mV
     - 0
     - 0
     - 1.618
   * - ss_cold
     - 40 mV
     - 0
     - 1
     - 1.101
   * - ss_cold
     - 300 mV
     - 0
     - 1
     - 1.101

Every packet decoded. The glitches at ss_cold are one late edge each, not
a pulse: the first preamble mark ends about a quarter chip late (6 to 7 us
at 40 mV and 300 mV), because bbp has to fall from its largest step onto a
threshold that still rests at the space level. Every later edge lies within
a few microseconds of its chip boundary. The decoder counts an edge more
than a quarter chip from its boundary as a glitch, so these cases are
listed misses in signoff/pending. The same late first mark gives the one
glitch of the mismatch sample at ss_cold in section 1.

4. Residual offset at ff_hot
----------------------------

``make offset-ff-hot`` runs the 30-sample offset bench at ff_hot, where the
step is smallest. The residual offset sigma was 4.58 % of the step (steps
of 40 to 55 mV), and the hysteresis ranged from 1.0 to 5.3 mV over the
samples.

5. Noise at the slicer input in the fast range
----------------------------------------------

``make noise-fast`` runs the snr bench at ss_cold with RANGE high. The rms
noise of bbp - thr integrated from 1 Hz to the 38.3 kHz bandwidth is
1.32 mV (.noise estimate) on a step of 100.8 mV. The smallest hysteresis at
ss_cold is 3.08 mV (slicer_dc), 2.3 times that noise, short of the factor
of 4 that the plan asks for, which is listed in signoff/pending.

6. Sensitive packet after a direct start
----------------------------------------

``make sens-direct`` runs packet_sens_direct at tt. EN rises with RANGE low
and the preamble starts 6.0 ms later. All four data bits decoded with no
error and no glitch, with thr 3.2 mV above bbp at the preamble (decoder
latency 26.8 us).

7. Crossed corners
------------------

``make crossings`` runs the block benches det_gain, bb_ac, avg_dc, stab,
slicer_dc, offset (30 samples), bias_op and idd once at each crossing that
the specification's ranges allow, from bench/crossings.toml. Every row that
these benches carry was met at every crossing. The next table gives the
main figures (averager error is the worst over [VDD - 0.55 V, VDD] in
either range, phase margin the smaller of the two ranges).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gc at 20 mV (V/V)
     - Flatness (dB)
     - BW fast, sens (kHz)
     - Averager error (mV)
     - Phase margin (deg)
     - Smallest hysteresis (mV)
     - Offset (% of step)
     - IDD sens, fast (uA)
   * - ff, 70 C, 1.62 V
     - 0.488
     - 0.03
     - 42.8, 4.58
     - 3.71
     - 80.6
     - 2.24
     - 3.58
     - 5.85, 7.37
   * - ss, 0 C, 1.98 V
     - 0.641
     - 0.03
     - 47.1, 5.11
     - 3.06
     - 81.5
     - 3.24
     - 2.50
     - 5.76, 7.17
   * - tt, 0 C
     - 0.658
     - 0.03
     - 45.6, 4.96
     - 2.95
     - 81.1
     - 3.28
     - 2.31
     - 5.71, 7.03
   * - tt, 70 C
     - 0.474
     - 0.03
     - 44.4, 4.72
     - 3.69
     - 81.0
     - 3.56
     - 3.86
     - 5.89, 7.42
   * - ss, 0 C, 1.62 V, R and C low
     - 0.520
     - 0.08
     - 59.2, 6.58
     - 3.06
     - 80.6
     - 3.04
     - 3.61
     - 5.57, 6.84
   * - ff, 70 C, 1.98 V, R and C high
     - 0.577
     - 0.01
     - 35.0, 3.67
     - 3.69
     - 81.4
     - 2.28
     - 2.65
     - 6.01, 7.63

The ratio Gc(40 mV)/Gc(20 mV) lay between 2.016 and 2.023 and VCAS between
0.548 and 0.643 V. The narrowest margin is the sensitive bandwidth with
high resistors and capacitors at ff (3.67 kHz against the 3 kHz floor).

8. Model bit-error rate and sensitivity
---------------------------------------

``make model-records`` runs the model bench at tt, ss_cold and ff_hot,
once with sq_det and bb_amp extracted and once with every block as
schematic (``--schematic``), and then ookwake.model_records on the
parameters of each run. Each point is 500 packets of 200 data bits
(10^5 bits) with the noise of the .noise density at the slicer input,
seed 1. Sensitivity is the IF amplitude (differential peak) at a bit-error
rate of 10^-3, interpolated between points. The next table gives the
bit-error rate with the cells extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - 8 mV
     - 9 mV
     - 10 mV
     - 11 mV
     - 12 mV
     - 14 mV
     - 16 mV
   * - tt
     - fast
     - 0.39
     - 0.107
     - 1.5e-2
     - 6.4e-4
     - 2e-5
     - 0
     - 0
   * - tt
     - sensitive
     - 0.71
     - 0.156
     - 1.0e-2
     - 1.1e-4
     - 0
     - 0
     - 0
   * - ss_cold
     - fast
     - 0.105
     - 1.4e-2
     - 5.4e-4
     - 1e-5
     - 0
     - 0
     - 0
   * - ss_cold
     - sensitive
     - 9.2e-2
     - 3.6e-3
     - 2e-5
     - 0
     - 0
     - 0
     - 0
   * - ff_hot
     - fast
     - 1
     - 0.71
     - 0.36
     - 0.114
     - 2.0e-2
     - 3e-5
     - 0
   * - ff_hot
     - sensitive
     - 1
     - 1
     - 0.79
     - 0.39
     - 0.116
     - 3.6e-4
     - 0

The sensitivities that follow from these records are given below, in mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast, extracted
     - Fast, schematic
     - Sensitive, extracted
     - Sensitive, schematic
   * - tt
     - 10.85
     - 10.81
     - 10.50
     - 10.41
   * - ss_cold
     - 9.80
     - 9.61
     - 9.24
     - 9.19
   * - ff_hot
     - 12.89
     - 12.97
     - 13.62
     - 13.83

The sensitive-range packet at 20 mV had no error in 10^6 data bits at
every corner, in both views. Extraction moves the sensitivity by less than
0.2 mV, because it lowers the bandwidth and the noise together. The
sensitive range is no more sensitive than the fast range, although its
noise is about 1.0 mV rms against 1.5 to 1.8 mV, because the averager
leaves thr 3.0 to 3.6 mV above bbp in that range and the slicer's idle
offset adds 3.8 to 4.4 mV to the upward trip point.

The model and the transistors agree on conversion gain within 0.19 dB at
every corner (model_gain). At 20 mV the model's step at bbp is 75.2, 103.4
and 46.9 mV against 73.9, 101.2 and 46.2 mV from the transistors, the
model being 1 to 2 % high because it uses the small-signal gain of bb_amp.
Both decode every 20 mV packet. At 10 mV the transistor packets decode at
every corner, while the model gives a bit-error rate of 1.5e-2 at tt and
0.36 at ff_hot. The difference is noise: ngspice devices are silent in
transient, so the transistor packets carry none, and the model adds the
.noise density. At ff_hot the model also puts the 10 mV case on the edge
without noise, since half its step at bbp (5.9 mV) lies below the upward
trip point plus the averager offset (6.1 mV), while the transistor packet
decodes with two stray pulses.
