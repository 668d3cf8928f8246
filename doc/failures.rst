Design failures
===============

Each note gives what failed, its cause and the fix. Figures are from the
schematic at the corner named, from the design benches under bench/ run with
``signoff sim``.

1. M1 gain short of budget on the standard device
-------------------------------------------------

nfet_01v8 reached an nUT of only about 38.7 mV in weak inversion (m1_taylor,
tt), which holds the detector conversion gain near 0.52 V/V at 0.65 V on RL,
under the 0.55 V/V budget before any loss at the gate. M1, its replica and the
cascodes were moved to nfet_01v8_lvt, which reaches about 35 mV and gives
0.57 V/V (det_gain, tt).

2. Detector output pole pulled low by the gain stage
----------------------------------------------------

The bb_amp input pair loads each detector output with about 1.4 pF including
Miller, which moved the output pole from 260 kHz to 83 kHz with a 1 Mohm RL.
The detector current was raised from 1.28 to 1.9 uA (RL 0.68 Mohm) and Cf cut
from 0.26 pF to 32 fF, which gives 190 kHz at tt. Cf must grow again if the
bb_amp input becomes lighter.

3. Input high-pass misread from a single-ended drive
----------------------------------------------------

Driving one IF side alone showed a 63 kHz high-pass because the bias diode node
is not an AC ground. The differential drive of the real source gives the
designed 90 kHz, so the bench drives both sides in antiphase.

4. Device length beyond the model range
---------------------------------------

Averager devices drawn at L = 25 to 56 um stopped ngspice with "could not find
a valid modelname", since the 1.8 V models end at L = 20 um. The long channels
were rebuilt as series stacks of units of at most 20 um.

5. Self-cascoded lvt mirror out of saturation at ff_hot
-------------------------------------------------------

The averager mirror, self-cascoded on pfet_01v8_lvt, gave a 47 mV follower
error at ff_hot in the sensitive range, because at 5 nA and 70 C its diode VSG
fell to 0.05 to 0.15 V and the diode side left saturation. A plain mirror at
W/L 0.5 a side keeps the diode VSG above 4 UT.

6. Follower error depending on input level
------------------------------------------

The averager error grew by 2.7 mV for every 100 mV of input level, because the
two input devices ran at unequal VDS and the mirror VSD differed between sides.
NMOS cascodes gated by INM and 20 um mirror units bring it under about 1 mV
per 100 mV.

7. Averager offset multiplied by its degeneration
-------------------------------------------------

A tail or mirror current mismatch appears at the averager input multiplied by
the degeneration, which first gave an offset sigma of about 2.2 mV (10
samples, tt). Four times the tail area and twice the mirror and input-pair
areas bring it to 1.1 mV.

8. DC sweep of the slicer on the unstable branch
------------------------------------------------

A DC sweep through the hysteresis window reported a hysteresis of -5 mV in
the hsa compatibility mode that the benches run in, because the solution
followed the unstable branch of the latch. The trip points are taken from
slow transient ramps (20 to 40 mV/ms) in slicer_dc and offset instead.

9. Range switches in the gate lines settling too slowly
-------------------------------------------------------

Switching the PMOS gate line of the averager current through minimum pass
devices left IAVG at 0.45 nA instead of 10 nA 60 us after ON at ss_cold. The
range switches were moved into the drains of the mirror outputs.

10. Switch leakage doubling the sensitive averager current
----------------------------------------------------------

Range switches at L = 0.15 um leaked about 10 nA at ff_hot, which doubled the
sensitive IAVG to 21 nA. The drain switches are L = 1 um and the enable
switches L = 0.5 um.

11. Stacked diodes giving too high a cascode bias
-------------------------------------------------

Two diode-connected nfet_01v8 in series gave VCAS of 0.94 V, about 0.47 V
each at any width or with lvt devices. VCAS comes from a diode and a triode
device on one gate instead, which gives 0.600 V at tt.

12. Hysteresis following the range current
------------------------------------------

With the slicer input pair at W/L = 1 the pair ran in moderate inversion and
the hysteresis moved with ISL. The pair was widened to W/L = 6, in weak
inversion, which makes the hysteresis independent of the range.

13. Slow slicer edge drawing current in the logic
-------------------------------------------------

With the mirror stage driving OUT directly the edge took 0.36 us at ff_hot,
and the and2 input of ook_ctrl drew peaks up to 47 uA. Two inverters starved
from both rails by copies of ISL now sharpen the edge, and the and2 peak is
about 0.1 uA.

14. Sensitive packet lost after a direct sensitive start
--------------------------------------------------------

With EN rising while RANGE was low and the preamble 1.5 ms later, thr was
still 84 mV above bbp at the preamble and all four data bits were lost
(scratch copy of packet_sens_direct, tt). The averager falls from VDD on the
sensitive tail current alone, so it needs about 6 ms. The datasheet now
gives a 6.0 ms warm-up for this start beside the quick start, and
packet_sens_direct decodes clean with the preamble 6.0 ms after EN.
