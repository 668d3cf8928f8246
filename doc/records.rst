Records of long runs
====================

These runs are too long or too many for CI and are make targets, each a
``signoff sim`` run whose output goes under build/records/, with sq_det and
bb_amp extracted (``make gds`` first) and the averager, slicer, bias and
logic as schematic. Sections 1 and 3 to 7 were run on 2026-12-25 on the
design of commit 974f8a6, before the decision path was revised, and have
not been run again on the present circuits; sections 3 and 6 are taken
again on the present circuits in section 11. Sections 8 to 10 were run on
the circuits of commit cf20f23, before the fast averager current rose to
150 nA and the slicer hold was added. Sections 2, 11 and 12 were run on
2026-12-25 on the present circuits. A packet counts as decoded when the
decoder reports no bit error and a high first preamble chip.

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

``make idle-mismatch`` runs idle_mismatch, the channel with no carrier and
no noise, over 10 mismatch samples at ss_cold and at ff_hot. The fast range
is counted from 1.0 to 3.0 ms after EN, the sensitive range after the quick
start from 1.5 to 11.0 ms after EN. The signoff run takes the same bench
over 30 samples at tt (rows idle_mismatch_fast and idle_mismatch_sens). The
runs were made on 2026-12-25 on the present circuits. The next table gives
the largest number of CHIP edges in a sample, the number of samples that
rest with CHIP high, and the range of thr - bbp at the end of the window.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Range
     - Most edges
     - Resting high
     - thr - bbp at rest (mV)
   * - tt
     - 30
     - fast
     - 1
     - 4
     - -3.52 to 4.60
   * - tt
     - 30
     - sensitive
     - 1
     - 8
     - -3.38 to 4.80
   * - ss_cold
     - 10
     - fast
     - 0
     - 0
     - -2.36 to 4.62
   * - ss_cold
     - 10
     - sensitive
     - 1
     - 1
     - -2.00 to 4.81
   * - ff_hot
     - 10
     - fast
     - 0
     - 0
     - -2.26 to 4.67
   * - ff_hot
     - 10
     - sensitive
     - 1
     - 1
     - -1.88 to 4.98

No sample chatters. Each sample that makes an edge rests with CHIP high
afterwards, because its offset puts the rest level of bbp - thr above the
upward trip point (design failures, note 43). The tt row is from a ``signoff
sim`` of the same bench (idle_mismatch, tt, 30 samples).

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
(10^5 bits) with the noise of the .noise density at the decision, seed 1.
The model takes the averager as three poles fitted to its measured
thr/bbp and the slicer as a single pole fitted to two step responses.
These records were run on 2026-12-25 on the circuits of commit cf20f23.
The next table gives the bit-error rate with the cells extracted, at the
amplitudes in mV of the fast range (first group of columns) or of the
sensitive range (second group).

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - 7 / 4 mV
     - 8 / 5 mV
     - 9 / 6 mV
     - 10 / 7 mV
     - 11 / 8 mV
     - 12 / 9 mV
     - 14 / 10 mV
   * - tt
     - fast
     - 0.19
     - 4.5e-2
     - 3.7e-3
     - 9.0e-5
     - 0
     - 0
     - 0
   * - tt
     - sensitive
     - 0.37
     - 2.7e-2
     - 3.0e-4
     - 0
     - 0
     - 0
     - 0
   * - ss_cold
     - fast
     - 5.7e-2
     - 3.9e-3
     - 4.0e-5
     - 0
     - 0
     - 0
     - 0
   * - ss_cold
     - sensitive
     - 0.12
     - 3.5e-3
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ff_hot
     - fast
     - 0.62
     - 0.25
     - 8.9e-2
     - 2.0e-2
     - 1.6e-3
     - 7.0e-5
     - 0
   * - ff_hot
     - sensitive
     - 1
     - 0.31
     - 2.8e-2
     - 4.8e-4
     - 0
     - 0
     - 0

The sensitivity at a bit-error rate of 10^-3, interpolated between the
points of these records, is given below in mV. The figures that the
datasheet and the README quote are the model bench's own (sens_fast_mv
and sens_sens_mv, 2 x 10^4 bits a point), printed in each model run of
the same target; the records differ from them by up to 0.3 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast, extracted
     - Fast, schematic
     - Sensitive, extracted
     - Sensitive, schematic
   * - tt
     - 9.34
     - 9.22
     - 5.71
     - 5.57
   * - ss_cold
     - 8.28
     - 8.18
     - 5.18
     - 5.13
   * - ff_hot
     - 11.15
     - 11.00
     - 6.81
     - 6.70

The sensitive-range packet at 20 mV had no error in 10^6 data bits at
every corner, in both views.

9. Decision noise by block
--------------------------

``make noise-split`` runs the noise_split bench at each corner: .noise of
v(bbp, thr) from 1 Hz to 10 MHz with no carrier, each generator's
integrated noise grouped by block. The bb_amp tail is found by connection
(the transistors on NTAIL and the resistors in series with them), so it
splits off the extracted bb_amp as well. The same bench was run on the
design of commit 974f8a6 before the change, where the tail was part of
bb_amp and had no NTAIL line, so there the tail is counted with bb_amp.
The table gives the rms noise and the shares of the noise power in percent.

.. list-table::
   :header-rows: 1

   * - Design
     - Corner
     - Range
     - rms (uV)
     - sq_det
     - bias
     - bb_amp with tail
     - bb_amp tail
     - avg_ota
   * - 974f8a6
     - tt
     - fast
     - 1652
     - 61.9
     - 26.7
     - 10.7
     - in bb_amp
     - 0.7
   * - 974f8a6
     - tt
     - sensitive
     - 989
     - 22.0
     - 45.9
     - 30.5
     - in bb_amp
     - 1.6
   * - 974f8a6
     - ss_cold
     - fast
     - 1789
     - 62.4
     - 28.0
     - 9.1
     - in bb_amp
     - 0.5
   * - 974f8a6
     - ss_cold
     - sensitive
     - 1032
     - 23.5
     - 47.2
     - 28.0
     - in bb_amp
     - 1.3
   * - 974f8a6
     - ff_hot
     - fast
     - 1456
     - 59.1
     - 26.1
     - 13.6
     - in bb_amp
     - 1.1
   * - 974f8a6
     - ff_hot
     - sensitive
     - 927
     - 18.8
     - 44.9
     - 34.1
     - in bb_amp
     - 2.3
   * - present
     - tt
     - fast
     - 1244
     - 96.3
     - 1.6
     - 0.9
     - 0.09
     - 1.1
   * - present
     - tt
     - sensitive
     - 467
     - 83.2
     - 6.6
     - 3.0
     - 0.69
     - 7.2
   * - present
     - ss_cold
     - fast
     - 1366
     - 96.6
     - 1.9
     - 0.6
     - 0.06
     - 0.8
   * - present
     - ss_cold
     - sensitive
     - 503
     - 85.9
     - 6.5
     - 2.2
     - 0.49
     - 5.3
   * - present
     - ff_hot
     - fast
     - 1068
     - 95.3
     - 1.4
     - 1.4
     - 0.16
     - 1.9
   * - present
     - ff_hot
     - sensitive
     - 416
     - 77.0
     - 7.3
     - 4.5
     - 1.12
     - 11.1

The slicer and the IF source resistors stay under 0.1 % everywhere. The
detector now sets the decision noise in both ranges, and the bias block and
the tail together take 1.5 to 2 % of the fast-range noise and 7 to 8.4 %
of the sensitive-range noise, under the 10 % budget. The averager's share
grew in the sensitive range with its self-cascoded mirrors.

10. Model against noisy transistors
-----------------------------------

``make noisy-packets`` compares the model with seeded noisy transistor
packets. The noise is a gaussian current between dp and dn, held 2 us a
sample, because the detector's noise enters there and reaches the decision
through the same poles. A calibration pass with no carrier scales it so
that the spread of bbp - thr equals the .noise of the same input from 1 Hz
to 10 MHz at that corner and range; both figures are printed. The model run
of the corner (``make model-records``) chooses two amplitudes where it
predicts about 8 % and 3 % BER. A fast packet carries the preamble and 200
random data bits, and a sensitive packet the preamble and 50 bits with its
preamble 9.5 ms after EN, once thr has settled. The model runs 100 of its
own bits for each transistor bit, and the transistor count must lie in
the 95 % Poisson range of the model's expected count. The runs were made
on 2026-12-25 on the circuits of commit cf20f23, with the model mended as
in design failures, note 40.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - IF (mV)
     - .noise / transient spread (mV rms)
     - Bits
     - Errors
     - Model BER
     - Expected
     - 95 % range
     - Verdict
   * - tt
     - fast
     - 7.70
     - 1.245 / 1.279
     - 200
     - 32
     - 0.080
     - 16.0
     - 9 to 24
     - outside
   * - tt
     - fast
     - 8.20
     - 1.245 / 1.279
     - 200
     - 16
     - 0.029
     - 5.8
     - 2 to 11
     - outside
   * - ff_hot
     - fast
     - 9.05
     - 1.069 / 1.078
     - 200
     - 38
     - 0.083
     - 16.7
     - 9 to 25
     - outside
   * - ff_hot
     - fast
     - 9.64
     - 1.069 / 1.078
     - 200
     - 19
     - 0.030
     - 6.0
     - 2 to 11
     - outside
   * - tt
     - sensitive
     - 4.61
     - 0.467 / 0.467
     - 100
     - 10
     - 0.083
     - 8.3
     - 3 to 14
     - inside
   * - tt
     - sensitive
     - 4.91
     - 0.467 / 0.467
     - 100
     - 4
     - 0.029
     - 2.9
     - 0 to 7
     - inside

The sensitive rows are two packets of 50 bits each, seeds 1 and 2. The
ss_cold runs stopped in their calibration pass, because thr - bbp still
moved by 0.88 mV across the window 1 to 2 ms after EN (design failures,
note 41). In the sensitive range the model and the transistors agree. In
the fast range the transistors make about twice the model's errors, which
is worth about 0.3 dB of amplitude, because the model's error rate falls by
about 2.7 times for each 6 % of amplitude there. Before the model was
mended it predicted 16.4 errors at 7.3 mV at tt where the transistors made
44 (design failures, note 40).

``make noisy-glitches`` runs one noisy fast packet of 200 data bits at each
corner, 2 dB above the model bench's fast-range sensitivity, and counts the
stray CHIP pulses that the decoder finds. At tt (11.62 mV) and ff_hot
(13.81 mV) the packets decoded with no bit error and no glitch. The ss_cold
packet stopped in its calibration pass, as in the comparison above.

11. Acquisition of the first preamble mark
------------------------------------------

The decoder gives first_mark_chips, the time of the first falling CHIP edge
after the preamble start less its ideal time (one chip after the start
plus the decoder latency), in chips, positive when late, and warmup_edges,
the CHIP edges before the preamble. The first preamble mark must end within
a quarter chip of its ideal edge with no extra CHIP edge. The runs were made
on 2026-12-25 on the present circuits, with sq_det and bb_amp extracted.
Every run below has no CHIP edge before the preamble, apart from the pulse
at the RANGE fall of the quick start (design failures, note 48).

``make acquire-strong`` runs packet_fast_offset at ss_cold and ff_hot with
300 mV and 1 V of IF and a static offset of +20 mV or -20 mV on dp - dn.
The following table gives the results.

.. list-table::
   :header-rows: 1

   * - Corner
     - IF (V)
     - Offset (mV)
     - Bit errors
     - Glitches
     - Latency (us)
     - first_mark_chips
   * - ss_cold
     - 0.3
     - +20
     - 0
     - 1
     - 4.20
     - 0.357
   * - ss_cold
     - 0.3
     - -20
     - 0
     - 1
     - 4.45
     - 0.303
   * - ss_cold
     - 1
     - +20
     - 0
     - 1
     - 4.22
     - 0.429
   * - ss_cold
     - 1
     - -20
     - 0
     - 1
     - 4.55
     - 0.387
   * - ff_hot
     - 0.3
     - +20
     - 0
     - 0
     - 3.46
     - 0.222
   * - ff_hot
     - 0.3
     - -20
     - 0
     - 0
     - 3.46
     - 0.206
   * - ff_hot
     - 1
     - +20
     - 0
     - 1
     - 3.26
     - 0.264
   * - ff_hot
     - 1
     - -20
     - 0
     - 1
     - 3.33
     - 0.251

Every packet decoded. Only the ff_hot packets at 300 mV ended their first
mark within a quarter chip. In a strong mark bbp reaches VDD, 0.36 to
0.67 V above its space level at ss_cold, while the averager, slew-limited
beyond its linear range, lifts thr by about 20 mV in the first chip. When
the IF mark ends, bbp falls back with the baseband time constant of about
5 us and meets thr about 10 us later. The glitch of each late case is that
late edge. Three attempts are recorded in the design failures (note 45);
the case stays listed in signoff/pending (first_mark_late).

``make offset-packets`` runs the same bench at 20 mV with the offsets.
Every packet decoded with no glitch, with its first mark 0.21 chip late at
ss_cold and 0.13 chip at ff_hot for both signs of the offset.

``make fast-mismatch`` runs packet_fast at 20 mV at ss_cold and ff_hot,
nominal and with five mismatch samples. The results are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - Bit errors
     - Glitches
     - Latency (us)
     - first_mark_chips
   * - ss_cold
     - nominal
     - 0
     - 0
     - 5.26
     - 0.210
   * - ss_cold
     - samples 1 to 5
     - 0
     - 0
     - 5.10 to 5.42
     - 0.150 to 0.224
   * - ff_hot
     - nominal
     - 0
     - 0
     - 4.58
     - 0.131
   * - ff_hot
     - samples 1 to 5
     - 0
     - 0
     - 4.10 to 4.58
     - 0.067 to 0.154

With the fast IAVG at 100 nA, the circuits of commit cf20f23 gave 0.250
chip for the nominal run at ss_cold and 0.278 for one sample (design
failures, note 44).

``make acquire-sens`` runs the two sensitive starts of the datasheet at tt
at 6.32 mV, 1 dB above the model's sensitivity of 5.63 mV, and at ss_cold
and ff_hot at 20 mV. The quick start (packet_sens) raises EN with RANGE
high, lowers RANGE 1.0 ms later and sends the preamble 3.5 ms after EN.
The direct start (packet_sens_direct) holds RANGE low from EN and sends the
preamble 6.0 ms after EN. The next table gives the results, with thr - bbp
just before the preamble.

.. list-table::
   :header-rows: 1

   * - Start
     - Corner
     - IF (mV)
     - Bit errors
     - Glitches
     - Latency (us)
     - first_mark_chips
     - thr - bbp (mV)
     - Warm-up edges
   * - quick
     - tt
     - 6.32
     - 0
     - 0
     - 34.1
     - 0.005
     - 2.4
     - 2
   * - quick
     - ss_cold
     - 20
     - 0
     - 0
     - 28.9
     - 0.199
     - 3.1
     - 2
   * - quick
     - ff_hot
     - 20
     - 0
     - 0
     - 21.7
     - 0.113
     - 2.3
     - 2
   * - direct
     - tt
     - 6.32
     - 0
     - 0
     - 28.3
     - 0.102
     - 0.4
     - 0
   * - direct
     - ss_cold
     - 20
     - 0
     - 0
     - 28.9
     - 0.209
     - 1.4
     - 0
   * - direct
     - ff_hot
     - 20
     - 0
     - 0
     - 21.8
     - 0.126
     - 0.5
     - 0

Every packet decoded with its first mark within 0.21 chip. The two warm-up
edges of the quick start are the pulse at the RANGE fall. With the
preamble 1.5 ms after EN, the quick start lost the packet at 6.32 mV at tt
on the circuits of commit cf20f23: the RANGE change had lifted thr to 24 mV
above bbp, against a bbp step of 7 mV, and CHIP first rose in the third
preamble mark (design failures, note 46). At 20 mV that start decoded at
ss_cold and ff_hot.

Every deck that sends a packet uses the datasheet's warm-up: 1.0 ms in the
fast range, 3.5 ms for the quick sensitive start and 6.0 ms for the direct
one. The exceptions are the sequences, which test a RANGE change one chip
before the preamble (seq_range_to_sens, seq_range_to_fast) or a second
packet after EN drops (seq_en_drop), and packet_noisy_sens, which starts
9.5 ms after EN so that the model comparison is made with thr settled.

12. Idle chip rate with noise
-----------------------------

``make idle-rate`` holds the model's idle chip rate against seeded noisy
transistor runs. The model takes the noise at the decision as gaussian with
the spectrum of bbp - thr that gives its decision noise, and gives the rate
of rising CHIP edges by Rice's formula from the rms noise, the rms
bandwidth of that spectrum and the upward trip above the rest mean. At the
designed trip that rate is too low to count in a short transient, so the
idle_rate bench lowers the trip with a current into the averager's Miller
node, which holds thr below bbp by that current over the averager's Gm. The
model run of the corner chooses the rest shift that brings its rate to about
10^3 edges a second, and the bench sets the current from two operating
points. The noise is a gaussian current between dp and dn, held 1 us a
sample and scaled until the transient spread of bbp - thr is within 1 % of
its .noise figure. Rising CHIP edges are counted over 20 ms, from 5 ms
after EN in the fast range and 10 ms after EN in the sensitive range, where
RANGE falls 1 ms after EN. The lowered trip is trip_up less the rest mean
of bbp - thr over that window. The crossings of the same bbp - thr through
an ideal hysteresis at the model's trip points are also counted. The runs
(build/records/idle_rate/RANGE/CORNER) were made on 2026-12-25 on the
present circuits, with sq_det and bb_amp extracted, each in 8 to 10 minutes
on one core.

The following table gives the results. The model count and its 95 %
Poisson range are for the lowered trip, first by the plain Rice rate and
then with the slicer's fitted pole ahead of the trip, as in the packet
model. The last column is the plain Rice rate at the designed trip.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Bench current (pA)
     - Lowered trip (mV, sigma)
     - Model count (range)
     - With slicer pole (range)
     - CHIP edges
     - Crossings of bbp - thr
     - Rate at designed trip (1/s)
   * - tt
     - fast
     - 158.8
     - 3.77, 2.99
     - 20.1 (12 to 29)
     - 6.0 (2 to 11)
     - 2
     - 8
     - 351
   * - ss_cold
     - fast
     - 90.4
     - 4.07, 2.94
     - 20.0 (12 to 29)
     - 7.7 (3 to 14)
     - 3
     - 9
     - 591
   * - ff_hot
     - fast
     - 223.5
     - 3.30, 3.05
     - 19.8 (12 to 29)
     - 3.9 (1 to 8)
     - 2
     - 8
     - 155
   * - tt
     - sensitive
     - 20.3
     - 1.17, 2.51
     - 20.4 (12 to 30)
     - 9.7 (4 to 16)
     - 12
     - 12
     - 15.6
   * - ss_cold
     - sensitive
     - 20.4
     - 1.23, 2.45
     - 20.2 (12 to 29)
     - 10.7 (5 to 18)
     - 12
     - 11
     - 22
   * - ff_hot
     - sensitive
     - 21.7
     - 1.07, 2.58
     - 20.3 (12 to 30)
     - 8.3 (3 to 14)
     - 12
     - 14
     - 3.81

In the sensitive range every count lies inside the plain model's range, at
its lower end. In the fast range the transistors make 2 or 3 edges where
the plain model expects 20, outside its range at every corner, and inside
the range of the model with the slicer's pole. The transient bbp - thr has
an rms bandwidth of 62 to 80 kHz against the model's 76 to 104 kHz in the
fast range, about what the 1 us hold of the injected noise takes off, and
it crosses the lowered trip 8 or 9 times, of which the slicer answers only
a few, because they last about a microsecond. The datasheet therefore
gives both rates at the designed trip, extrapolated from about 3 sigma to
between 3.1 and 4.2 sigma (model bench, section 4 of the datasheet).
The same comparison on the circuits of commit cf20f23 gave the same
picture (2 to 4 fast-range edges, 12 in each sensitive run).
