OOK wake-up detection channel
=============================

1. Description
--------------

The channel turns a differential IF burst from the mixer into a CMOS
Manchester chip stream. A tied pair of common-source devices in weak
inversion detects the square of the IF against an unsignalled replica. A
resistively loaded NMOS pair amplifies the difference, with a MIM bank that
sets the baseband pole of each range. An OTA-C follower takes the running
mean of bbp as the threshold, and a comparator with hysteresis slices bbp
against it. One reference current biases every branch, and EN low turns
every branch off.

2. Ports
--------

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

3. Start-up and range changes
-----------------------------

After EN rises the threshold falls from VDD to the rest level of bbp, and a
preamble sent before it has settled is lost. The warm-up depends on the
range held while it falls, as the following table gives. The quick start
holds RANGE high for at least 0.75 ms after EN and then takes it low, and the
first sensitive preamble may follow 0.5 ms after that. A RANGE change needs
no warm-up otherwise, because the rest level and gain of bbp are the same in
both ranges.

.. list-table::
   :header-rows: 1

   * - Start
     - Warm-up before the preamble
     - Run
   * - EN with RANGE high (fast)
     - 0.75 ms
     - packet_fast, 1.0 ms used, every corner
   * - EN with RANGE high, RANGE low 0.75 ms later (quick sensitive start)
     - 1.25 ms
     - packet_sens, 1.5 ms used, tt
   * - EN with RANGE low (direct sensitive start)
     - 6.0 ms
     - packet_sens_direct, tt

4. Characteristics
------------------

The figures below are from the schematic, from the benches named, run with
``signoff sim`` on 2026-12-24 and again in the whole ``signoff run`` of
commit 3c3b017, which gave the same row figures. No block is drawn, so no
figure is extracted yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - Detector conversion gain at 20 mV (V/V)
     - 0.575
     - 0.715
     - 0.420
     - det_gain
   * - bb_amp differential gain
     - 12.9
     - 14.3
     - 11.0
     - bb_ac
   * - Step at bbp for 20 mV, sensitive (mV)
     - 73.5
     - 100.8
     - 45.8
     - snr
   * - Baseband -3 dB, fast (kHz)
     - 61.7
     - 52.9
     - 73.9
     - bb_ac
   * - Baseband -3 dB, sensitive (kHz)
     - 5.25
     - 4.35
     - 6.44
     - bb_ac
   * - SNR at the slicer input, sensitive (dB, .noise estimate)
     - 44.7
     - 46.8
     - 41.4
     - snr
   * - Averager phase margin, fast and sensitive (deg)
     - 88.6, 89.1
     - 88.9, 89.3
     - 88.2, 88.9
     - stab
   * - Supply current, sensitive and fast (uA)
     - 5.42, 6.86
     -
     -
     - idd

The residual slicer offset after the averager has a sigma of 2.07% of the
20 mV step over 30 mismatch samples at tt (offset). Both ranges decode 20 mV
packets with no bit error (packet_fast at every corner, packet_sens at tt),
and the fast range also decodes 10 mV at every corner on the schematic.

5. Sensitivity and area
-----------------------

The fast range decodes 10 mV with no error on the schematic at every corner;
no lower amplitude has been run, and the sensitive range has been run at
20 mV only. Sensitivity after extraction and the area follow the layout of
the detector and gain stage, which is not drawn yet.
