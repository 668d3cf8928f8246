Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, working concrete cases by hand. A second
reading of the plan and the specification added two cases (items 9 and 10);
each of those was then simulated on the first-cut schematic. Item 11 was
found in the first-cut simulations. Rows 12 to 22 were found in the runs
that closed the corners, the sequences and the drawn cells, and in the
review of the two-stage averager that replaced the single-stage one. Rows
23 to 32 are the findings of the review of the landed design and of the
second revision of the decision path in the plan (its section 10). Rows 33
to 38 come from the review of the chosen decision-path topology by one
reviewer who had only the specification and the plan, made before the
design work. Rows 39 to 45 were found in the runs of that revision. Rows
46 and 61 to 65 were found in the runs on the idle channel and on
acquisition, and rows 47 to 60 come from the review of the slicer hold by
one reviewer who had only the specification and the plan, made before its
design work. Row 66 was found in whole-channel transients of the top level
on commit 6f8f08c, which were not kept as benches. Row 67 was found in the
clean-clone CI run of commit 2d9d409. The table below gives each finding, its severity, the fix and what covers it.
The figures in the failing-case column of rows 1 to 10 are the review's
hand calculations. All other figures come from the bench runs named beside
them, made with ``signoff sim`` on 2026-12-24 and 2026-12-25 with sq_det and
bb_amp extracted and the other blocks as schematic, unless a row says
otherwise. Records of long runs are make targets, whose results are in the
records of runs (doc/records.rst), cited by section number and title.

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
       run, rows square_law and if_flatness). The model's test of an
       exponential pair in antiphase (tests/test_model.py) holds the
       formula to the Bessel shift of the tied pair.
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
     - packet_fast at every corner and packet_sens at tt (signoff run).
       ``make seq-thr-rail`` holds thr at each rail until EN rises (row 13;
       records of runs, section 1, Sequences on the whole channel).
   * - 4
     - bbp reaches VDD in a strong mark, where an NMOS pair on plain pfet
       loads leaves saturation and CHIP sticks.
     - blocks a row
     - avg_ota and slicer input range [VDD - 0.55 V, VDD] at ss_cold.
       avg_ota is a two-stage follower whose NMOS common-source output
       reaches the rail, the slicer an NMOS pair on pfet_01v8_lvt loads.
     - avg_dc and slicer_dc sweep the input level to VDD at ss_cold, ff_hot
       and at the crossed corners (``make crossings``, records of runs,
       section 7, Crossed corners). The slicer works to VDD, and the averager
       follows within 3.8 mV over the whole range at tt, ss_cold and ff_hot
       (avg_dc). Packets at 40 mV and 300 mV at ss_cold are a recorded make
       target (``make strong-packets``, records of runs, section 3, Fast
       packets with a detector offset and strong fast packets).
   * - 5
     - A RANGE change moved the rest level of bbp by about 0.29 V and doubled
       its gain, so the first packet after the change was lost.
     - degrades margin
     - bb_amp tail and loads equal in both ranges, only the MIM bank
       switches.
     - bb_ac prints rest level and gain in each range (equal to four digits).
       packet_sens includes the fast-to-sensitive change. ``make seq-range``
       toggles RANGE one chip before a preamble in both directions (records
       of runs, section 1, Sequences on the whole channel).
   * - 6
     - The step spreads about 3.3:1 over the corners and 4:1 from 20 to
       10 mV while hysteresis and offset are fixed in volts, a yield hole
       at ff_hot that no row covers.
     - degrades margin
     - Hysteresis 4 to 6 mV total at tt, residual offset sigma aimed at
       3 mV.
     - slicer_dc prints the hysteresis at each corner. The offset bench at
       ff_hot is a recorded make target (``make offset-ff-hot``, records of
       runs, section 4, Residual offset at ff_hot). The hysteresis was cut to
       3.08 mV at ss_cold to fit the idle offset and the 10 mV stretch packet
       (row 11), 2.3 times the 1.32 mV rms fast-range noise
       (``make noise-fast``, records of runs, section 5, Noise at the slicer
       input in the fast range), so the plan's factor of 4 is listed in
       signoff/pending. The model bench prints hysteresis over step in each
       range.
   * - 7
     - avg_ota at 0.1 uA cannot give 1 ms on an on-chip capacitor, heavy
       degeneration multiplies the mirror offset and a plain pair slews.
     - blocks a row
     - Degeneration of about 4, one shared MIM of 29 pF, tau switched by the
       tail current (10 nA and 100 nA). The two-stage rebuild keeps these
       and places the MIM as the Miller capacitor (rows 15 to 17).
     - stab in both ranges at every corner and the 30-sample offset bench
       (signoff run). The averager is not drawn, and its area is estimated
       in the datasheet.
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
       (recorded make target ``make offset-packets``, records of runs,
       section 3, Fast packets with a detector offset and strong fast
       packets).
   * - 10
     - With EN rising while RANGE is low, thr must fall about 0.5 V on the
       sensitive tail current alone, and a packet 1.5 ms later is lost. No
       warm-up was given for this start.
     - degrades margin
     - The datasheet gives both warm-ups: 6.0 ms for a direct sensitive
       start, and for the quick start RANGE high for 1.0 ms before it
       falls, with the preamble 0.5 ms after that (the times of
       packet_sens).
     - packet_sens_direct, a sensitive packet 6.0 ms after a direct start
       (recorded make target ``make sens-direct``, records of runs, section
       6, Sensitive packet after a direct start). The case itself was
       simulated once at tt with the preamble at 1.5 ms and lost every bit
       (design failures, note 14; it is not in the records of runs).
   * - 11
     - With no signal, thr settles onto the rest level of bbp, inside the
       hysteresis window. Whether CHIP idles low, high or follows noise is
       set by the residual offset of each part. Over 30 mismatch samples at
       tt the upward trip point ran from -0.05 mV to 7.7 mV about rest, and
       the fast-range noise is 1.42 mV rms at ss_cold, so idle CHIP can
       toggle before a packet.
     - degrades margin
     - A resistor (RS, 6.2 kohm) in the source of the slicer's INP device
       and a 4 % narrower INP device place both trip points above thr, so
       CHIP rests low. The offset scales with ISL and follows the resistor
       corner.
     - idle at every corner in both ranges, noise injected to match .noise
       (rows idle_edges_fast, idle_edges_sens, idle_high_fast,
       idle_high_sens, all 0). Five mismatch samples at tt gave no edge in
       either range (``make idle-mismatch``, records of runs, section 2, Idle
       channel with mismatch).
   * - 12
     - The decoder counted only bit decisions, so a packet with extra CHIP
       edges inside a chip passed.
     - degrades margin
     - ookwake.decode prints the count of edges away from a chip boundary
       (glitches).
     - tests/test_decode.py (clean stream 0, one planted pulse 1, a pulse in
       the preamble counted, garbled file fails). Rows packet_fast_glitches
       (every corner), sens_glitches_tt and fast_10mv_glitches (stretch).
   * - 13
     - With thr held at VSS until EN rose, as a supply that ramps with EN
       high leaves it, the single-stage averager stayed at 0.143 V and lost
       every bit, because INM low turned its INM-gated cascodes off.
     - blocks a row
     - The two-stage averager has no INM-gated cascode and pulls thr up from
       VSS.
     - ``make seq-thr-rail`` (thr at VSS and at VDD before EN, tt; records
       of runs, section 1, Sequences on the whole channel).
   * - 14
     - The MIM units of the kit's generator are at most 30 um, so the
       detector's Cc (120 um a side) and the averager's 35 um units could
       not be drawn as written.
     - blocks layout
     - Cc is 16 units of 30 um a side, the averager capacitor 16 units of
       30 um.
     - signoff/sq_det.toml (drc, lvs, pex) and det_gain with sq_det
       extracted.
   * - 15
     - The two-stage averager as first built took its output-stage bias from
       IAVG, so a range change moved its internal node by about 80 mV and
       thr stepped 75 mV below bbp for about 3 ms.
     - blocks a row
     - A range-independent bias, IAVO, for the output stage.
     - idle (its settling check) and packet_sens at tt, ``make seq-range``
       (records of runs, section 1, Sequences on the whole channel).
   * - 16
     - The fold of the two-stage averager doubled its offset sigma to
       2.5 mV, and one of five mismatch samples chattered at idle.
     - degrades margin
     - Twice the area in the three mirrors of the fold, 1.87 mV.
     - offset at tt (slicer_offset) and idle with five samples at tt
       (``make idle-mismatch``, records of runs, section 2, Idle channel
       with mismatch).
   * - 17
     - With the output stage at IAVG/2 the Miller zero of the two-stage
       averager sat near five times the crossover, and thr stepped against
       bbp, one glitch in packet_fast at tt.
     - degrades margin
     - Output stage at 200 nA on short units.
     - stab at every corner (phase margin 80 to 84 deg) and the glitch rows.
   * - 18
     - The idle offset, the 10 mV stretch packet at ff_hot and a hysteresis
       of 4 times the noise cannot all hold, because the first two bound the
       upward trip point at ff_hot to between about 5.8 and 5.9 mV.
     - degrades margin
     - The idle rows and the 10 mV packet are kept, the hysteresis is
       3.08 mV at ss_cold.
     - slicer_dc, idle, packet_fast_10mv at every corner. With the
       present slicer the hysteresis is 3.0 mV fast at tt, and
       hysteresis_noise is replaced by the glitch count of noisy packets
       (row 27).
   * - 19
     - Magic extracts capacitance between the two plates of each MIM beside
       the kit's MIM model. It is Magic's metal 4 over metal 3 overlap
       capacitance, about 4 % of the MIM capacitance, so the extracted
       cells carry slightly more capacitance than the schematic.
     - degrades margin
     - None. It lowers the extracted bandwidths by 5 to 10 % and every row
       still holds, so the extracted figures are kept as the conservative
       ones.
     - bb_alone and det_alone, schematic against extracted, and bb_ac with
       both cells extracted.
   * - 20
     - With a strong or offset fast packet at ss_cold, the first preamble
       mark ends about a quarter chip late, because bbp falls from its
       largest step onto a threshold still at the space level. The decoder
       counts that edge as a glitch, although every bit decodes.
     - degrades margin
     - None yet. Every bit decodes, and the later edges lie on their
       boundaries. Listed in signoff/pending.
     - ``make strong-packets``, ``make offset-packets`` (records of runs,
       section 3, Fast packets with a detector offset and strong fast
       packets) and ``make fast-mismatch`` at ss_cold (records of runs,
       section 1, Sequences on the whole channel).
   * - 21
     - With bb_amp simulated from its layout, a planted fault that patched
       only its schematic no longer reached any row, so the bank switch
       fault went uncaught.
     - blocks CI
     - The fault patches the layout script as well and rebuilds the GDS.
     - faults check of the signoff run (bank_switch_polarity caught by
       bw_fast).
   * - 22
     - Under mismatch, the sensitive-range threshold of one sample still
       drifted 0.72 mV across the idle window 6 ms after RANGE fell, so its
       idle figures were not judged.
     - degrades margin
     - The idle window starts 8 ms after RANGE falls.
     - idle at every corner (signoff run) and ``make idle-mismatch``
       (records of runs, section 2, Idle channel with mismatch).
   * - 23
     - The decision slices bbp alone. Bias-chain and bb_amp tail noise reach
       bbp as common mode, which the differential range bank does not
       filter: 38 % of the fast and 76 % of the sensitive decision noise at
       tt, so the sensitive range was no more sensitive than the fast one.
     - degrades margin
     - The common mode is removed at its source (the third way of the
       plan): filtered gate lines for the bb_amp tail and for the PMOS
       copies of the bias block, a degenerated tail and a common-mode
       capacitor on each bb_amp output (design failures, notes 29 to 31).
     - noise_split at every corner (rows decision_noise_fast and _sens,
       bias_tail_share_fast and _sens) and the model sensitivity rows, in
       the signoff run. The split before and after is in the records of
       runs, section 9, Decision noise by block.
   * - 24
     - One of 30 mismatch samples at tt toggles CHIP 21 times in the fast
       idle window with no noise, and no row runs the idle channel with
       mismatch.
     - degrades margin
     - The slicer's hysteresis is a fraction of ISL into a matched
       resistor pair (sigma 0.17 mV over 30 samples, offset bench) and its
       kick is under 0.3 mV. With no noise, no sample makes more than one
       CHIP edge after the warm-up in either range.
     - Rows idle_mismatch_fast and idle_mismatch_sens, 30 samples at tt
       (signoff run); ``make idle-mismatch``, 10 samples at ss_cold and
       ff_hot (records of runs, section 2).
   * - 25
     - The model's sensitivity was never set against noisy transistors:
       seeded noisy packets at tt gave about 4 % BER where the model put
       1e-3.
     - degrades margin
     - Noisy transistor packets against the model's Poisson interval at
       two amplitudes a corner. The model now carries the averager's
       measured poles and the slicer's step response (records of runs,
       section 10, Model against noisy transistors).
     - ``make noisy-packets``, recorded in the records of runs, section 10.
   * - 26
     - The first preamble mark ends about a quarter chip late at ss_cold
       with 40 or 300 mV, a +20 mV detector offset or one mismatch sample.
     - degrades margin
     - At 20 mV, the fast IAVG was raised to 150 nA, so thr rises within
       the first mark (design failures, note 44). Strong marks still end
       late, because bbp saturates at VDD and the averager slews (note 45,
       three recorded attempts).
     - Rows first_mark_fast (every corner) and first_mark_sens (tt) in the
       signoff run; ``make acquisition`` (records of runs, section 11).
       Strong marks are listed in signoff/pending (first_mark_late).
   * - 27
     - hysteresis_noise judged 3.08 mV against noise integrated only to the
       -3 dB frequency.
     - minor
     - Noise is always integrated from 1 Hz to 10 MHz (noise_split, model
       bench). A hysteresis of four times that noise cannot stand beside an
       upward trip of at most 3.9 sigma, so the row is replaced by the
       glitch count of noisy packets 2 dB above the sensitivity.
     - ``make noisy-packets`` (records of runs, section 10).
   * - 28
     - The sensitivity budgets did not follow from the noise budgets: 9 mV
       fast at tt needs less decision noise than the detector gives.
     - blocks a row
     - Sensitivity budgets of 10 mV fast and 6.5 mV sensitive at tt, and
       an upward trip of at most 3.9 sigma.
     - Rows model_sens_fast_tt, model_sens_fast, model_sens_sens_tt,
       model_sens_sens, trip_sigma_fast and trip_sigma_sens (signoff run).
   * - 29
     - With the averager's capacitor referenced to bbn its current returns
       through RL and scales the decision, and the capacitor starts at 0 V.
     - degrades margin
     - Not applicable. The decision stays single-ended and the averager's
       capacitor stays its own Miller capacitor.
     - stab in both ranges and the packet benches (signoff run).
   * - 30
     - A decision input on bbn falls to about 0.62 V in a strong mark at
       ss_cold, under the averager's and slicer's input floor.
     - blocks a row
     - Not applicable to a single-ended decision. The averager and the
       slicer were still checked down to VDD - 1.05 V at ss_cold: the
       follower error is 0.02 mV fast and 0.20 mV sensitive, and the slicer
       trip points hold (avg_dc, slicer_dc).
     - avg_dc and slicer_dc print the figures at VDD - 1.05 V. The strong
       and offset packets at ss_cold (bbp at rest 0.954 V with +20 mV at
       the detector outputs) decode (``make acquire-strong``, records of
       runs, section 11).
   * - 31
     - 100 noisy bits cannot tell 1e-3 from 3e-3, and an idle rate below
       1/s needs seconds of transient.
     - blocks a row
     - The comparison is made at 2 to 10 % predicted BER over 200 bits or
       more against a Poisson interval. The idle rate is compared at a
       trip lowered by a bench current into the averager until the model
       gives about 10^3 edges a second, and the model extrapolates to the
       designed trip.
     - ``make noisy-packets`` (records of runs, section 10) and ``make
       idle-rate`` (section 12). The model bench prints idle_rate_fast_hz
       and idle_rate_sens_hz at every corner (signoff run).
   * - 32
     - A drawn ook_wake beside a deck that includes the schematic top would
       define it twice, and no check sees common-centroid matching.
     - blocks CI
     - Not yet built: the remaining cells and the macro are not drawn.
     - Listed in signoff/pending (the cells and the macro).
   * - 33
     - The tail gate filter as first proposed used long NMOS devices in
       triode with their gates at VDD as its resistor; their resistance
       varies 70 to 1 over the corners, so at ss_cold the tail reached only
       54 to 69 % of its current by the preamble.
     - blocks a row
     - The filters use res_high_po resistors of 2 and 5 Mohm with MOS
       capacitors, in the bias block, and no MOS resistor.
     - bias_op prints the start-up time of the tail current (start_bb_us),
       the packet benches at every corner (signoff run).
   * - 34
     - Through strings of hundreds of Mohm, ngspice's gmin leaks enough to
       step the tail current at a RANGE change by several percent.
     - degrades margin
     - The largest filter resistor is 5 Mohm, so gmin leaks microvolts.
     - bb_ac prints the rest level of bbp in each range (equal to four
       digits, signoff run).
   * - 35
     - A 0.2 V drop on the tail's source resistor leaves the tail out of
       saturation at ss_cold with the inputs at their floor.
     - degrades margin
     - 150 kohm, about 0.15 V. The gain with a 20 mV detector offset at
       ss_cold stays at 13.3 against 14.2 (bb_ac).
     - bb_ac at every corner (gain_offset, signoff run).
   * - 36
     - Cascoding only the outputs of the averager's mirrors leaves a ratio
       error between the PMOS and NMOS mirrors of 0.8 to 2.7 points, 1.4 to
       4.6 mV of offset.
     - blocks a row
     - Each diode and each copy is a self-cascode with the same stack
       (design failures, note 33).
     - Rows avg_rest_fast and avg_rest_sens (avg_dc, every corner, signoff
       run).
   * - 37
     - Trip targets of 5.3 and 1.8 mV leave no room for a systematic offset
       of 0.5 mV under the 3.9 sigma budget.
     - blocks a row
     - Trips lowered to 4.2 and 1.6 mV at tt, and the averager's offset
       held under 0.3 mV.
     - Rows trip_sigma_fast and trip_sigma_sens (model bench). The
       sensitive row is missed at ff_hot and listed in signoff/pending
       (design failures, note 36).
   * - 38
     - With a residual offset sigma of 1 to 3 mV, a large share of
       mismatch samples rests above a sensitive-range trip of 1.8 mV, so
       CHIP idles high.
     - degrades margin
     - Not fixed. It needs the averager and the slicer to cancel their
       offsets together, a change of topology (design failures, note 43).
       A sample that rests high makes one edge and still decodes packets.
     - Stretch rows idle_rest_low_fast and idle_rest_low_sens print the
       shares (4 and 8 of 30 samples at tt, signoff run); listed in
       signoff/pending (idle_rest_high).
   * - 39
     - With the common mode removed the fast-range decision noise was
       1.50 mV at ss_cold on the schematic, over its 1.40 mV budget.
     - blocks a row
     - Lower fast-range bandwidth with the common-mode capacitors (design
       failures, note 31).
     - Row decision_noise_fast at every corner and bw_fast (signoff run).
   * - 40
     - The filtered tail gate line kept about 19 nA in each tail unit
       0.3 ms after EN fell.
     - degrades margin
     - An NMOS switch on ONB empties the line (design failures, note 32).
     - bias_op prints off_max_na (under 3 pA).
   * - 41
     - A RANGE change steps thr by 14 to 28 mV through the averager's fold
       node, settling in 3.4 to 3.8 ms.
     - degrades margin
     - Not fixed; the datasheet states it (design failures, note 34). The
       quick start now sends the preamble 2.5 ms after RANGE falls, because
       0.5 ms lost the packet at 6.32 mV (note 46).
     - packet_sens runs the quick start at tt (signoff run); ``make
       acquire-sens`` runs both sensitive starts at 6.32 mV at tt and at
       20 mV at ss_cold and ff_hot (records of runs, section 11).
   * - 42
     - The first cut of the new slicer kicked its inputs by up to 6 mV and
       left its first inverter at mid-rail.
     - degrades margin
     - Tail capacitor and an output latch (design failures, note 35).
     - slicer_dc (kick, crowbar) and the idle rows (signoff run).
   * - 43
     - The IDET width fault could not move a model figure with margin at
       every corner.
     - blocks CI
     - Replaced by the fast-range ISL unit at four times its width
       (design failures, note 37).
     - faults check of the signoff run (isl_mirror_width caught by
       trip_sigma_fast at every corner).
   * - 44
     - At ss_cold thr - bbp still moved 0.88 mV between 1 and 2 ms after
       EN, so the noisy benches stopped on their settling check.
     - degrades margin
     - Not fixed (design failures, note 41).
     - ``make noisy-packets`` (records of runs, section 10); listed in
       signoff/pending (model_noisy, noisy_glitches).
   * - 45
     - The model bench's slicer step test lost its levels between plots and
       stopped.
     - blocks a row
     - Levels kept as strings (design failures, note 42).
     - model bench at every corner (signoff run).
   * - 46
     - CHIP went high for 42 to 50 us in the first 110 us after EN at
       every corner. bbp still sat at VDD while the averager's bias
       arrived, and its Miller node carried thr 20 to 55 mV below bbp.
     - degrades margin
     - The bias block holds the slicer's output low (SLOFF) until the
       bb_amp tail carries a third of its final current, about 0.2 ms
       after EN (design failures, note 47). The change was reviewed first
       by one reviewer with only the specification and the plan (rows 47
       to 60).
     - Row warmup_edges_fast on packet_fast at every corner (signoff run);
       bias_op prints release_us and tail_share_at_release_pct.
   * - 47
     - Review of the slicer hold: a single inverter on the ready node
       would give the wrong polarity and leave the slicer off for good.
     - blocks a row
     - SLOFF is the ready node itself, high while the tail is not up, and
       drives the slicer's HOLD input directly.
     - packet_fast and packet_sens decode (signoff run).
   * - 48
     - Review: the disable signal is undriven while EN is low and while
       the bias lines rise.
     - degrades margin
     - A PMOS gated by ON holds SLOFF at VDD while EN is low. After EN the
       node keeps that level on its capacitance until the pull-up copy has
       bias; the sensor is off until NTAIL rises, which comes after pbias.
     - bias_op prints sloff_off_v (VDD) and the release time;
       warmup_edges_fast (signoff run).
   * - 49
     - Review: a trip at a sixth of the tail current leaves little margin
       between thr and bbp at release.
     - degrades margin
     - The sensor copies one tail unit with its share of the source
       resistor, and the pull-up is a third of a unit, so the trip is a
       fixed third of the tail current.
     - bias_op prints tail_share_at_release_pct (33 % at every corner).
   * - 50
     - Review: a short EN-low pulse could find NTAIL still charged, so the
       sensor reads ready at once while the averager restarts.
     - degrades margin
     - Not needed: NTAIL is already emptied by an ONB switch when EN falls
       (design failures, note 32), so every EN rise is a cold start and
       the sensor draws nothing while EN is low.
     - seq_en_drop (``make seq-en-drop``, not run again on this circuit).
   * - 51
     - Review: the slicer released with its branches starting could glitch
       SOUT.
     - degrades margin
     - Found in simulation as a 0.2 us pulse at release. The slicer now
       has a HOLD input that only pulls OUT low; ONB still stops its
       branches, so the comparator has settled when OUT is let go.
     - warmup_edges_fast at every corner (signoff run); idle_mismatch
       samples count edges from 1.0 ms only.
   * - 52
     - Review: the CHIP pulse at a RANGE fall (the bank switches kick bbp
       by about 23 mV) is not addressed.
     - degrades margin
     - Not fixed. The pulse falls inside the quick start's warm-up, before
       the preamble (design failures, note 48).
     - packet_sens prints warmup_edges (2 at tt, signoff run); listed in
       signoff/pending (range_pulse).
   * - 53
     - Review: if the sensor never trips, CHIP stays low for good.
     - minor
     - The pull-up comes from pbias, which does not follow RANGE; the trip
       is a current ratio of three.
     - bias_op prints sloff_sens_v and sloff_fast_v (about 0.06 V at every
       corner).
   * - 54
     - Review: the ready node floats until the pull-up copy has bias and
       could droop with leakage at ff_hot.
     - minor
     - The sensor is off until NTAIL rises, and its drain is a single
       small unit.
     - warmup_edges_fast at ff_hot (signoff run).
   * - 55
     - Review: the sensor loads the 5 Mohm NTAIL line and routing it
       across the top cell exposes it to CHIP edges.
     - minor
     - The sensor sits in the bias block at the end of the line and adds
       16 um2 of gate. Routing is taken with the macro.
     - noise_split (bias_tail_share rows, signoff run); the macro layout,
       not yet drawn.
   * - 56
     - Review: the direct sensitive start is not shown.
     - degrades margin
     - Run as a recorded start.
     - ``make acquire-sens`` (packet_sens_direct prints warmup_edges,
       records of runs, section 11).
   * - 57
     - Review: the release time is tied to the NTAIL filter, so a longer
       filter would approach the warm-up.
     - degrades margin
     - The release is printed beside the start of the tail current.
     - bias_op prints release_us (156 to 192 us at the three corners)
       against the 1.0 ms warm-up.
   * - 58
     - Review: no row checks what the hold fixes.
     - degrades margin
     - The decoder counts CHIP edges before the preamble.
     - Row warmup_edges_fast (signoff run).
   * - 59
     - Review: benches that read CHIP early, the idd window and the
       planted faults could be disturbed.
     - minor
     - The idd window starts 0.4 ms after EN, after the release. The ISL
       fault patch was regenerated on the new bias block and the other two
       are unchanged.
     - idd and the faults check (signoff run).
   * - 60
     - Review: the plan's statement that CHIP stays low during the warm-up
       did not hold, and the ports must be documented.
     - minor
     - The datasheet gives SLOFF and the slicer's HOLD input in its block
       description.
     - Datasheet, section 1.
   * - 61
     - The model's Rice rate for the fast range is several times the
       transistors' edge count at a lowered trip: the decision crosses the
       trip, but the slicer answers only a few of the microsecond
       excursions.
     - degrades margin
     - The model also gives the rate with the slicer's fitted pole ahead
       of the trip, which agrees with the transistors. The datasheet gives
       both.
     - ``make idle-rate`` (records of runs, section 12).
   * - 62
     - At the designed trip the fast-range idle rate is tens to hundreds
       of edges a second, so the idle rows that allow no edge in 2 ms pass
       with a seeded noise but are statistical.
     - minor
     - The rate is a datasheet figure beside the sensitivity, as the plan
       asks.
     - idle rows (signoff run); model bench idle_rate figures; ``make
       idle-rate``.
   * - 63
     - The noisy benches hold their injected noise 2 us a sample, which
       takes about a third off the rms bandwidth of the fast-range
       decision noise.
     - degrades margin
     - Not changed in the packet benches; the idle-rate bench holds 1 us.
       It may bear on the fast-range model comparison.
     - Listed in signoff/pending (model_noisy).
   * - 64
     - Doubling the averager's output-stage current with the fast IAVG
       raised the sensitive offset to 0.25 mV and trip_sigma_sens to 3.97
       sigma at tt.
     - blocks a row
     - The output-stage current stays at 50 nA IAVO in both ranges (design
       failures, note 49).
     - Rows trip_sigma_sens (met at tt, 3.83) and avg_pm_fast (78.8
       degrees or more) in the signoff run.
   * - 65
     - The averager bench kept an ideal fast IAVG of 100 nA after the bias
       block moved to 150 nA, so avg_rest_fast was judged at the old
       current.
     - minor
     - The bench source now gives 150 nA (design failures, note 50).
     - Row avg_rest_fast (signoff run of commit 71b1629, -0.012 to -0.017
       mV).
   * - 66
     - EN lows of any length and supply ramps pulse CHIP before the
       preamble, and current flows while EN is low. A RANGE rise loses fast
       preamble bits. A rising VDD step fires CHIP.
     - degrades margin
     - Documented only.
     - No bench. Listed in signoff/pending.
   * - 67
     - The model bench ran past its 10-minute time-out at tt in a whole
       signoff run, so the model rows had no value there and signoff failed.
     - blocks CI
     - Time-out of 30 minutes, as for the other long benches (design
       failures, note 54).
     - Clean-clone CI run of commit 2efb3e8: the model bench at tt finished
       in 11.7 minutes and gave every model row a value.
