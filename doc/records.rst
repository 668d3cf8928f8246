Records of long runs
====================

These runs are too long or too many for CI and are make targets. Each was
run once with ``signoff sim`` on the schematic (no block is drawn yet) on
2026-12-24, on the design of the first whole-chain commit. They are run
again whenever the circuit moves.

1. Fast packets with a detector offset
--------------------------------------

``make offset-packets`` runs packet_fast_offset, the fast packet at 20 mV
with a static offset of +20 mV and -20 mV put on dp - dn by a skew current
into the detector outputs. That is the 3 sigma budget of the detector
mismatch. The table gives bit errors and the rest level of bbp at the start
of the preamble.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (mV)
     - Bit errors
     - bbp at preamble (V)
   * - ss_cold
     - +20
     - 0
     - 0.949
   * - ss_cold
     - -20
     - 0
     - 1.253
   * - ff_hot
     - +20
     - 0
     - 1.421
   * - ff_hot
     - -20
     - 0
     - 1.618

2. Sensitive packet after a direct start
----------------------------------------

``make sens-direct`` runs packet_sens_direct at tt. EN rises with RANGE low
and the preamble starts 6.0 ms later. All four data bits decoded with no
error, and thr was 1.1 mV above bbp at the preamble (decoder latency
22.8 us).

The same direct start with the preamble at 1.5 ms, as in packet_sens, was
run once from a scratch copy of the deck at tt. thr was still 84 mV above
bbp at the preamble, the first preamble mark chip was low and all four data
bits were lost, which is why the direct start has its own warm-up.

3. Strong fast packets at ss_cold
---------------------------------

``make strong-packets`` runs packet_fast at ss_cold with 40 mV and 300 mV.
At 300 mV bbp is driven up to VDD in every mark, past the range in which
the averager follows within 5 mV (VDD - 0.14 V). Both decoded all four bits
with no error, at latencies of 3.8 us and 2.6 us.

4. Residual offset at ff_hot
----------------------------

``make offset-ff-hot`` runs the 30-sample offset bench at ff_hot, where the
step is smallest. The residual offset sigma was 3.22% of the step (1.49 mV
on steps of 39 to 51 mV), and the hysteresis ranged from 3.0 to 7.8 mV over
the samples.

5. Noise at the slicer input in the fast range
----------------------------------------------

``make noise-fast`` runs the snr bench at ss_cold with RANGE high. The rms
noise of bbp - thr integrated from 1 Hz to the 52.8 kHz bandwidth is
1.42 mV (.noise estimate, schematic) on a step of 100.8 mV. The smallest
hysteresis at ss_cold is 4.36 mV (slicer_dc), 3.1 times that noise, short
of the factor of 4 that the plan asks for. The shortfall is listed in
signoff/pending.

6. Fast packet at 10 mV
-----------------------

The stretch row fast_packet_10mv was run on the schematic at tt, ss_cold and
ff_hot with ``signoff sim``. Each decoded all four bits with no error. The
row is about the detector and gain stage extracted, which are not drawn yet,
so this is a schematic figure only.
