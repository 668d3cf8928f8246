Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, working concrete cases by hand. A second
reading of the plan and the specification added two cases (items 9 and 10);
each of those was then simulated on the first-cut schematic. Item 11 was
found in the first-cut simulations. The table
below gives each finding, its severity, the fix and what covers it. A
covering run marked "to come" does not exist yet and stands in
signoff/pending. The figures in the failing-case column of rows 1 to 10 are
the review's hand calculations. All other figures are from the schematic,
from the bench runs named beside them (``signoff sim`` on 2026-12-24, and
the CI signoff run of commit 69c5094 for the row benches).

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - With 20 mV differential peak each gate sees 10 mV, so the detector
       gives about 0.6 V/V at tt and 0.4 V/V at ff_hot, not the 1.5 V/V
       first planned, and the first formula was 6 dB high for the tied pair.
     - blocks a row
     - Gc = (RL/4)(g_m2 + g_ds2 c1^2 + x11 c1) v. Gc budget of 0.55 V/V
       at tt and 0.35 V/V at ff_hot. bb_amp differential gain 12 to 16.
     - det_gain at all three corners prints gc_20mv beside gc_hand (signoff
       run, rows square_law and if_flatness). The model test of an
       exponential pair in antiphase is to come with the model.
   * - 2
     - The sign through the chain was not fixed. Wired by name, every bit
       inverts and the alternating preamble hides it.
     - blocks a row
     - dp falls in a mark, bbp is the drain of the bb_amp device whose gate
       is dp, CHIP is high in a mark.
     - det_gain prints Gc with its sign. The decoder fails a run whose first
       preamble mark chip is low (tests/test_decode.py, swapped polarity).
       fast_packet and sens_packet_tt decode the data bits.
   * - 3
     - thr floats while EN is low, so the start of the averager is set by
       leakage and the first data bits are lost.
     - blocks a row
     - avg_ota ties thr to bbp (at VDD) while EN is low, ook_ctrl holds CHIP
       low while EN is low, packet benches start from EN low with no initial
       condition and honour the warm-up.
     - packet_fast at every corner and packet_sens at tt (signoff run). The
       make target with thr forced to each rail before EN is to come.
   * - 4
     - bbp reaches VDD in a strong mark, where an NMOS pair on plain pfet
       loads leaves saturation and CHIP sticks.
     - blocks a row
     - avg_ota and slicer input range [VDD - 0.55 V, VDD] at ss_cold.
       avg_ota has cascoded NMOS inputs on a PMOS mirror, the slicer an
       NMOS pair on pfet_01v8_lvt loads.
     - avg_dc and slicer_dc sweep the input level to VDD at ss_cold, ff_hot
       and ff at 70 C and 1.62 V (design benches). The slicer works to VDD.
       The averager follows within 5 mV only to VDD - 0.14 V, which is
       listed in signoff/pending. Packets at 40 mV and 300 mV at ss_cold
       decode clean (recorded make target ``make strong-packets``).
   * - 5
     - A RANGE change moved the rest level of bbp by about 0.29 V and doubled
       its gain, so the first packet after the change was lost.
     - degrades margin
     - bb_amp tail and loads equal in both ranges, only the MIM bank
       switches.
     - bb_ac prints rest level and gain in each range (equal to four
       digits). packet_sens includes the fast-to-sensitive change. The make
       target toggling RANGE one chip before a preamble is to come.
   * - 6
     - The step spreads about 3.3:1 over the corners and 4:1 from 20 to
       10 mV while hysteresis and offset are fixed in volts, a yield hole
       at ff_hot that no row covers.
     - degrades margin
     - Hysteresis 4 to 6 mV total at tt, residual offset sigma aimed at
       3 mV.
     - slicer_dc prints the hysteresis at each corner. The offset bench at
       ff_hot gives a sigma of 3.2% of the step (recorded make target
       ``make offset-ff-hot``). The .noise run at ss_cold in the fast range
       gives 1.42 mV rms, so the hysteresis is only 3.1 times the noise
       (``make noise-fast``, listed in signoff/pending). The model bench
       printing hysteresis over step is to come.
   * - 7
     - avg_ota at 0.1 uA cannot give 1 ms on an on-chip capacitor, heavy
       degeneration multiplies the mirror offset and a plain pair slews.
     - blocks a row
     - Degeneration of about 4, one shared MIM of 30 pF, tau switched by the
       tail current (10 nA and 100 nA), PMOS mirror units of 100 um2.
     - stab in both ranges at every corner and the 30-sample offset bench
       (signoff run). Area is to come with the datasheet's layout figures.
   * - 8
     - The offset bench as first written needed about 10 tau a sample,
       which pushes CI past its limit.
     - blocks CI
     - Carrier-free per sample: averager offset from the operating point,
       trip points from slow up and down ramps, the step from one 60 us
       fast-range transient. Faults stay off packet_sens and slicer_offset.
     - The time of one sample is noted in bench/offset.sp. The wall time of
       the whole signoff run is printed by make and recorded in the README.
   * - 9
     - Mismatch of M1 against its replica shifts dp - dn by about 18 mV for
       each mV of threshold offset. bb_amp multiplies it by 6 to 8 at bbp,
       which can leave bbp below the averager and slicer input range and
       costs bb_amp gain. No packet row carries mismatch.
     - degrades margin
     - The 3 sigma offset at dp - dn is budgeted at about 20 mV. M1a and M1b
       are eight units each and the replica sixteen (sigma 5.0 mV over ten
       samples, schematic, det_offset at tt). bb_amp keeps 94% of its gain
       at 20 mV of input offset (schematic, bb_ac at tt), and the averager
       and slicer work from VDD - 0.75 V.
     - bb_ac prints gain and rest level with 20 mV of input offset.
       packet_fast_offset at ss_cold and ff_hot with +20 mV and -20 mV
       (recorded make target ``make offset-packets``).
   * - 10
     - With EN rising while RANGE is low, thr must fall about 0.5 V on the
       sensitive tail current alone, and a packet 1.5 ms later is lost. No
       warm-up was given for this start.
     - degrades margin
     - The datasheet gives both warm-ups: 6.0 ms for a direct sensitive
       start, and for the quick start RANGE high for at least 0.75 ms before
       it falls, with the preamble 0.5 ms after that.
     - packet_sens_direct, a sensitive packet 6.0 ms after a direct start
       (recorded make target ``make sens-direct``). The case itself was
       simulated once at tt with the preamble at 1.5 ms and lost every bit
       (records of long runs, section 2).
   * - 11
     - With no signal, thr settles onto the rest level of bbp, inside the
       hysteresis window. Whether CHIP idles low, high or follows noise is
       set by the residual offset of each part. Over 30 mismatch samples at
       tt the upward trip point ran from -0.05 mV to 7.7 mV about rest, and
       the fast-range noise is 1.42 mV rms at ss_cold, so idle CHIP can
       toggle before a packet.
     - degrades margin
     - None yet. A built-in threshold offset would hold CHIP low at rest at
       the cost of step margin at ff_hot. The choice waits for the model's
       bit-error and false-chip rates, and stands in signoff/pending.
     - The offset bench prints both trip points a sample (trip_up, trip_dn).
