Design failures
===============

Each note gives what failed, its cause and the fix. Figures come from the
design benches under bench/ run with ``signoff sim`` at the corner named.
Notes 1 to 14 are on the schematic. From note 15 on, sq_det and bb_amp are
simulated from their extracted layouts and the other blocks from their
schematics, unless a note says otherwise. Notes 21 to 23 concern the model
and the flow of the control logic. Notes 29 to 42 were met while the
decision path was revised to keep the common mode of bb_amp off the
decision. Notes 43 to 50 were met in the work on the idle channel
under mismatch and on acquisition. Notes 51 to 53 were found in
whole-channel transients of the top level on commit 6f8f08c (IF through
1 kohm a side, IBIAS from VDD, CHIP into 0.5 pF, no initial condition),
which were not kept as benches, and are not fixed. Note 54 is a time-out
of a bench in a whole signoff run.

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

15. Averager input range short of the rail
------------------------------------------

The single-stage averager followed within 5 mV only up to VDD - 0.14 V and
was 43 to 62 mV off with INP at VDD (avg_dc at tt, ss_cold and ff_hot),
because its output mirror and the INM-gated cascodes ran out of VDS. It was
rebuilt as a two-stage follower in four recorded attempts (avg_dc, stab,
offset and packet_fast at the corners named, schematic).

- Cascodes gated by INM in a two-stage version latched with OUT at 0 V at
  ss_cold and ff_hot in the fast range, because INM low turned them off, and
  a wide short output PMOS leaked 27 mV of error at ff_hot sensitive. The
  cascodes were gated by INP and the output PMOS made long.
- With a PMOS output the error at the top was 8.8 to 18.7 mV in the fast
  range, because X had to fall far enough to take the INP-side cascode and
  pair out of VDS. The signal is now folded down to a node near VSS that
  drives an NMOS common-source output with a PMOS pull-up.
- The folded version met the range but its offset sigma was 3.52 mV
  (4.90 % of the step at tt), from three weak-inversion mirrors in the path.
  Doubling the area of the PMOS diodes, their copies and the fold mirror
  gave 2.48 mV (3.21 %).
- With the output stage at IAVG/2 the Miller right-half-plane zero sat near
  five times the crossover. thr dipped 11 mV as bbp rose and the first
  preamble chip ended 8.5 us late, one glitch at tt. The output stage runs at
  2 IAVG on short units, which removes the glitch and gives 83 to 85 degrees
  of phase margin.

The averager now follows within 3.5 mV over [VDD - 0.55 V, VDD] in both
ranges at all three corners. It draws 0.58 uA fast and 0.06 uA sensitive,
over the plan's allowance of 0.2 and 0.05 uA, and its offset sigma is
2.5 mV where the old one gave 1.1 mV.

16. Balance capacitor plate narrower than the metal-4 rule
----------------------------------------------------------

The first DRC run of bb_amp failed m4.1, because the unit array cut 2 um
off each side of the metal-4 tab, which left 0.11 um on the 4.5 um balance
capacitor. The cut is now a quarter of the plate width, at most 2 um.

17. Averager held near VSS after a start with thr low
-----------------------------------------------------

With thr held at VSS until EN rose, the single-stage averager never pulled
thr up: thr was 0.143 V at the preamble 1 ms later and all four data bits
were lost (seq_thr_rail at tt with thr_level 0, the averager of note 15
swapped back into a scratch copy). INM low turned off both INM-gated
cascodes, so neither branch of the mirror could charge OUT. A supply that
rises with EN already high starts the channel this way. The two-stage
averager of note 15 recovers, and the same run decodes clean.

18. Threshold step at a range change in the two-stage averager
--------------------------------------------------------------

With the output stage biased from IAVG, thr fell about 75 mV below bbp
within 30 us of RANGE falling and took about 3 ms to recover (idle at tt,
schematic). The stage current fell tenfold with IAVG, X moved by about
80 mV, and the Miller capacitor carried that step onto thr. CHIP went high
as if a mark were present, and a sensitive preamble 0.5 ms after the
change would have been lost. The output stage now runs from its own
range-independent current, IAVO (50 nA from the bias block, 200 nA in the
stage), which costs 0.29 uA in the sensitive range. The same idle run then
shows no step beyond the bench's 0.5 mV settling check.

19. Averager offset doubled by the fold
---------------------------------------

The two-stage averager carries the signal through three weak-inversion
mirrors, and its offset sigma rose from 1.1 mV to 2.5 mV (offset, 30
samples at tt). One of five mismatch samples then chattered at idle in the
fast range (idle with five samples at tt, 4 edges), because bbp rested
2.5 mV above thr. The PMOS diodes, their copies and the fold mirror were
doubled in area, which gives 1.87 mV, and the output NMOS was doubled with
them so that X still rests at the fold diode level in the fast range.

20. Idle CHIP high after RANGE falls
------------------------------------

The first idle fix put the INP device of the slicer on a 7 um res_high_po
segment (RS), so that both trip points lie above thr at rest. The offset is
ISL times RS, only 1.2 mV in the sensitive range against a 7 mV hysteresis,
so after thr dipped at the range change CHIP rose and stayed high, 83 % of
the window at tt (idle, schematic, with the averager of note 18 before its
fix). A second version with the INP device at W = 23.1 um, an offset that
does not scale with ISL, and the cross pair at 17.2 um met idle but lost a
bit of packet_fast_10mv at ff_hot, because the fast upward trip point
(6.32 mV) was too high for a 10 mV mark. RS at 6 um kept both with the
first two-stage averager, but after the averager area was doubled (note 19)
the 10 mV packet lost one bit at ff_hot, and with the output NMOS at half
length two bits. RS at 5.5 um (6.2 kohm) restores it, with no idle edge at
any corner in either range (idle, packet_fast_10mv, schematic with sq_det
and bb_amp extracted). The price is the hysteresis, which falls to 3.52,
3.08 and 2.28 mV at tt, ss_cold and ff_hot (slicer_dc), and the 10 mV packet
at ff_hot still shows two stray CHIP pulses (fast_10mv_glitches).

21. Baseband of the model from single poles
-------------------------------------------

The model first took one pole at each range's -3 dB point, which put the
fast bandwidth near 44 kHz against 38.3 kHz measured at ss_cold, because
the detector output pole also shapes the response. A two-pole fit to the
bbp response of bb_ac agrees within 0.5 % (model bench, three corners).

22. Circuit faults that the model followed
------------------------------------------

The first candidates for the model's circuit fault were a VCAS diode tied
to VSS and the IDET mirror at twice its width. The model read both moved
operating points and still agreed with the transistors within 0.5 dB, so
model_gain did not fail, and snr_sens stayed at 21.5 dB at ss_cold with the
mirror at four times its width because the noise fell with the gain.
Wider mirrors left the channel dead, and a crash is not a catch. The
planted fault is the IDET mirror at four times its width, where bb_amp's
tail leaves saturation at ss_cold and the step at bbp no longer follows the
small-signal gain of the model (model_gain at -2.3 dB). Its margin is
small, about 0.3 dB beyond the limit.

23. Flow of the control logic
-----------------------------

The first flow run stopped at PDN-0185, because a 30 um core is too small
for the metal-5 straps of the stock power grid. The die is 50 by 50 um
with a 40 by 40 um core. get_full_name on a list of ports stopped OpenSTA
(error 2204), so the ports are named one at a time. The slack read from
OpenSTA was first scaled by 10^9, although it is already in ns, which gave
4.4e9 ns.

24. Slow sensitive-range settling under mismatch
------------------------------------------------

With the idle window of the sensitive range starting 6 ms after RANGE fell,
one of five mismatch samples at tt still drifted by 0.72 mV across the
window and stopped on the idle bench's settling check (0.5 mV), so its
sensitive figures were not judged. The fold mirrors of the averager run at
about 1 nA a side in that range, and their larger area since note 19 slows
the last millivolts of settling. The window now starts 8 ms after RANGE
falls, where all five samples settle within 0.46 mV and stay low.

25. Late first mark in strong fast packets
------------------------------------------

At ss_cold the first preamble mark of a 40 mV or 300 mV fast packet ends
about a quarter chip late (records of runs, section 3), which the decoder
counts as a glitch although every bit decodes. thr still rests at the space
level in that chip, so bbp must fall from its largest step through almost
the whole step before CHIP falls, at the fast-range baseband pole. With
bb_amp's fast capacitors back at 15 um (scratch copy, bb_amp as schematic)
the 40 mV packet showed no glitch and the 300 mV one still one, at the cost
of the fast-range noise that the hysteresis already falls short of. The
capacitors stay at 18 um and the case is listed in signoff/pending.

26. Circuit fault lost behind the extracted gain stage
------------------------------------------------------

Once bb_amp was simulated from its layout, the planted bank switch fault,
which patched only ip/bb_amp.spice, no longer reached bw_fast, and the
faults check of the CI run of commit 697f7e0 failed: no item of bw_fast
went from pass to fail. The patch now swaps FAST and FASTB in the layout
script as well, and the fault rebuilds the GDS (``make gds``). bw_fast then
reads 4.9 kHz at tt and fails, as it should.

27. Threshold not held by an initial condition
----------------------------------------------

The first seq_thr_rail deck set thr to VSS with .ic, but the reset switch
of the averager pulled thr back to 1.17 V before EN rose, so the case was
never run. The deck holds thr at the rail through a switch that opens 1 us
before EN instead, and prints thr at that moment (36 uV at VSS).

28. Two records in one folder
-----------------------------

``make offset-ff-hot`` and ``make offset-packets`` both wrote
build/records/offset_ff_hot, so each run emptied the other's results. The
30-sample offset record now goes to build/records/offset_mc_ff_hot.

29. Common-mode noise of the bias and the bb_amp tail at the decision
---------------------------------------------------------------------

The decision slices bbp alone, and the bias chain and the bb_amp tail reach
bbp as common-mode current that the differential range banks do not
filter. On the design of commit 974f8a6 they made up 27 % of the fast and
46 % of the sensitive decision noise, the tail 11 % and 31 % (noise_split,
tt, sq_det and bb_amp extracted, 1.65 and 0.99 mV rms). The largest single
generators were the turnaround NMOS of the bias block and the tail diode.
The tail gate line now comes filtered from the bias block (5 Mohm into
about 20 pF), the PMOS gate line of the bias block is filtered as well
(2 Mohm into about 20 pF), the reference mirror is sixteen times larger in
area for its flicker noise, the tail carries 150 kohm of source
degeneration, and each bb_amp output has about 1 pF to VSS, which puts a
common-mode pole near the differential one. The bias and tail share fell
to 2 % fast and 7 % sensitive (noise_split, tt, extracted).

30. Bias noise through the detector bias
----------------------------------------

With the tail gate line filtered and the rest unchanged, 8 % of the
fast-range noise and 3 % of the sensitive-range noise still came from the
bias block (noise_split, tt, schematic). A 1 uF test capacitor on each bias
output in turn showed that it entered through IDET: the replica takes the
detector bias directly and M1a and M1b through Rb and Cc, so the noise of
IDET between about 50 kHz and the detector's output pole reaches dp - dn
differentially. The filter on the PMOS gate line of the bias block removes
it, and the flicker noise of the turnaround NMOS, which the filter's pole
leaves in the sensitive band, was cut by the larger reference mirror.

31. Fast-range noise at ss_cold over its budget
-----------------------------------------------

With the common mode removed the fast-range decision noise was 1.50 mV at
ss_cold on the schematic, over the 1.40 mV budget, because the detector
alone gives about 1.3 mV there. The fast-range bandwidth was lowered from
49 to 43 kHz at tt on the schematic (fast capacitors and the common-mode
capacitors together), the sensitive bank grew from 26 to 28 um units, and
extraction lowers both a little more. The fast-range noise is now 1.36 mV
at ss_cold and bw_fast 33.6 kHz there (noise_split and bb_ac, extracted).

32. Tail left running after EN fell
-----------------------------------

The filtered tail gate line kept about 19 nA in each tail unit 0.3 ms
after EN fell, because the line can only discharge through the 5 Mohm
filter into a diode that is turning off (bias_op, tt). An NMOS switch on
ONB now empties the line, and every bias output is under 3 pA with EN low.
bias_op also moved its windows to 0.8 ms and 1.8 ms after EN, because the
filtered lines take a few hundred microseconds to settle.

33. Averager offset in the sensitive range
------------------------------------------

thr rested 3.0 to 3.6 mV above bbp in the sensitive range, because the
fold mirror's diode level drops by about nUT ln 10 there while the output
stage needs the same level at X, and the first stage's gain at X was only
about 27 (avg_dc). Cascoding only the mirror outputs would have left a
ratio error between the two mirrors of 1.4 to 4.6 mV (design review, row 36).
Every diode and copy of the three signal mirrors is now a self-cascode
with the same stack on both sides, and the offset is 0.19 to 0.26 mV
sensitive and about 0.01 mV fast at every corner (avg_dc). Large upper
units first made thr overshoot 11 to 53 mV below bbp after EN, because
their gate load delayed the fold's recovery from off; smaller upper units
and a keep-alive current of IAVG/40 on each diode removed it.

34. Averager step at a RANGE change
-----------------------------------

With bbp held, switching IAVG from 100 nA to 10 nA moves thr up by 14 to
20 mV within 50 us, and back by about 28 mV at the reverse change, which
settles to 0.5 mV in 3.4 to 3.8 ms (a short deck under avg_ota's own
checks, tt, ss_cold and ff_hot, before and after note 33). The charge that
the fold node gives up as it moves causes it. Sizing could not balance it.
It is not fixed here, and the datasheet no longer claims that a RANGE
change needs no settling.

35. Slicer kick and a lingering inverter
----------------------------------------

In the first cut of the new slicer the output edges kicked the inputs by
up to 6 mV through the source nodes of the pair, and the first inverter sat
at mid-rail while the drive node crossed slowly, which raised the crowbar
current in the slicer and in the and2 input of ook_ctrl. A 0.8 pF
capacitor on the tail node holds the pair's common mode, and a latch
device adds ISL/4 of pull-up while OUT is low. The kick is now at most
0.3 mV with 2 pF on INP (slicer_dc). slicer_dc also resolves the output
edges with trtol=1, because at the default tolerance they fell between
time points and the crowbar peak read 0.33 uA where 1.5 uA was resolved.

36. Upward trip over the decision noise in the sensitive range
--------------------------------------------------------------

The trip points are fractions of ISL times a resistor, which follow the
resistor corner, while the decision noise falls 11 % at ff_hot in the
sensitive range. Three attempts were recorded. With 28 kohm source
resistors the sensitive upward trip at ff_hot was 1.75 mV (slicer_dc)
against 0.42 mV of noise (noise_split), about 4.8 sigma with the averager
offset. With 23.5 kohm the model bench gave 3.9 sigma at tt and 4.3 sigma at
ff_hot. With 23.5 kohm and ISL at 0.1 uA in the sensitive range it gave
3.2 and 3.6 sigma, but the seeded idle bench then showed one CHIP pulse in
the sensitive window at tt and at ss_cold, where the noise reached 1.5 mV
above zero (3.7 sigma), and the idle rows must stay met. The design keeps
0.125 uA with 23 kohm, and the sensitive row stays missed at ff_hot. It is
listed in signoff/pending with its best figure.

37. Planted IDET width fault lost its margin
--------------------------------------------

The IDET mirror width fault was caught by model_gain by 0.3 dB at one
corner. A narrower IDET copy does not scale its current with width (w=0.5
gave 0.70 of the current and w=1 gave 0.80, bias_op, tt), and a wider one
raises the detector gain until the detector runs out of headroom at ss_cold
(w=8 gave a better sensitivity at ff_hot and no figure at ss_cold, model
bench). The circuit fault that moves a model figure is now the fast-range
ISL unit at four times its width, which moves the upward trip point from
4.4 to 7.9 mV at ss_cold, the corner with the most margin.

38. Seeds of the noisy benches
------------------------------

ngspice re-seeds trrandom from the header's seed option at every reset and
ignores rndseed, so a deck cannot choose its own seed. The noisy packet
benches carry eight trrandom sources and give only the chosen one a
nonzero amplitude, so each seed draws its own samples and the pairs of
gaussian draws stay aligned from one pass to the next.

39. Sensitive noisy packet before thr settled
---------------------------------------------

With the preamble 1.5 ms after EN, as in packet_sens, thr - bbp had not
settled in the noisy sensitive packet and the first preamble mark was
missed at 9.5 mV, so all 50 bits counted as errors although every data bit
was read. The model starts each packet settled, so the comparison packet
now starts its preamble 9.5 ms after EN.

40. Model optimistic against noisy transistors
----------------------------------------------

Seeded noisy fast packets at tt made about twice the bit errors that the
model predicted: 44 errors in 200 bits at 7.3 mV against 16.4 expected
(amplitudes chosen for 8 % and 3 % model BER, noisy packet bench). The
decision waveform of that run, bbp - thr, was set against the model's
waveform for the same bits. It matched the model's noise-free waveform
within 5 % in gain and its noise within 7 % in rms, but passing it through
an ideal hysteresis already gave 34 errors, and all of them were marks that
follow a space. Two things the model left out were found. The averager's
closed loop has higher poles that delay thr by about 18 us near the chip
rate (thr/bbp lags a single pole by 78 degrees at 12 kHz, in the model
bench's own AC data), so the model's thr followed the data too early. And
the slicer answers near its trip point in a few microseconds (3.1 us at
1 mV past the up trip, 1.8 us at 4 mV, fast range, model bench), which the
model took as instantaneous. The model now takes the averager as three real
poles fitted to its measured thr/bbp in magnitude and phase, and the slicer
as a single pole fitted to two step responses ahead of an ideal
hysteresis. At the same amplitude its prediction rose by about a quarter,
but the transistors still make about twice its errors (records of runs,
section 10), and the transistor decision reaches a mark that follows a
space about 0.5 mV lower than the model 3 to 6 us into the chip, for a
cause not found yet. This stays listed in signoff/pending.

41. Slow settling after EN at ss_cold
-------------------------------------

The noisy fast packet at ss_cold stopped in its calibration pass, because
the mean of thr - bbp moved by 0.88 mV between the halves of its window,
1.02 to 2.02 ms after EN, against the bench's 0.5 mV limit (packet_noisy_fast,
ss_cold, ``make noisy-packets``). At tt and ff_hot it moved by 0.36 mV and
0.16 mV. bbp is still settling there, most likely with the filtered bias
lines, which are slowest at ss_cold, and the averager follows it with a lag.
The fast packet at 20 mV still decodes at ss_cold with a 1.0 ms warm-up
(packet_fast), but the ss_cold comparison with the model was not run, and
the warm-up at ss_cold is left to the work on acquisition.

42. Step responses lost between plots
-------------------------------------

The first version of the slicer step test in model_slicer.sp read the
trip levels and the half-supply level from vectors of the ramp's plot
after a new transient had opened its own plot, so its measure could not
be evaluated and the model bench stopped (model, tt). The levels are now
kept as strings before each step.

43. CHIP resting high in mismatch samples
-----------------------------------------

With mismatch and no noise, 3 of 30 samples at tt rest with CHIP high in
the fast range and 8 of 30 in the sensitive range, after one upward edge
each (idle_mismatch, tt, 30 samples). At ss_cold and ff_hot one of ten
samples rests high in the sensitive range and none in the fast range
(``make idle-mismatch``). No sample chatters, because the hysteresis is now a
fraction of ISL into matched resistors (sigma 0.17 mV over 30 samples,
offset bench). The cause is the residual offset: thr - bbp at rest has a
sigma of 1.85 mV from the averager, and the upward trip point relative to
bbp a sigma of 2.6 mV once the slicer is added (offset bench, tt), against
designed trips of 4.2 mV fast and 1.6 mV sensitive above the rest level.
Larger trips would break the trip rows over the decision noise and the
sensitivity budgets. Smaller offsets need the averager and the slicer to
cancel their offsets together, a change of topology that was not made. A
sample that rests high still decodes packets, because thr rises in the
first mark. The shares are printed by the stretch rows idle_rest_low_fast
and idle_rest_low_sens, and the case is listed in signoff/pending.

44. First mark on the limit at ss_cold
--------------------------------------

With the first-mark figure added to the decoder, the fast packet at 20 mV
ended its first preamble mark 0.2496 chip after its ideal edge at ss_cold,
against a limit of 0.25, and one of five mismatch samples missed at 0.278
(packet_fast, ``make fast-mismatch``). thr rose by only 2.6 mV in that
first chip against a bbp step of 97 mV, so bbp had to fall almost to its
space level. Beyond its single time constant of 100 us, the averager's mirror
poles near 16.5 kHz delay its answer by most of a chip. The fast IAVG was
raised from 100 nA to 150 nA, which gives 0.21 chip at ss_cold and 0.15 to
0.23 over the same five samples. 200 nA gave 0.165 chip but put the fast
decision noise at 1396 uV against its 1400 uV budget at ss_cold (1382 uV at
150 nA, noise_split), because the averager's peaking moves into the
passband.

45. Late first mark with strong inputs
--------------------------------------

At 300 mV and 1 V, with +20 mV or -20 mV at the detector outputs, the first
preamble mark ends 0.37 to 0.54 chip late at ss_cold and 0.25 to 0.32 chip
late at ff_hot, although every packet decodes (records of runs, section
11). bbp reaches VDD in the mark, 640 mV above its space level at ss_cold,
while the averager, slew-limited beyond its linear range, lifts thr by only
about 20 mV. When the mark ends, bbp falls back with the baseband time
constant of about 5 us and meets thr about 15 us later. Three attempts
were recorded, each on packet_fast_offset at ss_cold with 1 V and +20 mV,
against 0.54 chip. A behavioural clamp of bbp at 150 mV and at 250 mV above
thr made it worse (0.76 and 0.63 chip), because the range bank between bbp
and bbn carries the excursion and the common mode of bb_amp pushes bbp back
up after the mark. A behavioural attack current of up to 100 nA out of the
averager's Miller node while bbp exceeded thr by more than 100 mV gave 0.30
chip, and raising the fast IAVG to 200 nA gave 0.34 chip (each attempt on
the circuits before note 44, the clamps and the attack current as B-sources
in a copy of the run's deck). Meeting a quarter
chip needs the threshold to acquire a saturated mark within the chip, or the
baseband swing limited against its own rest level, which the detector
offset moves by 300 mV. Both change the topology, and neither was made. The
case stays listed in signoff/pending.

46. Quick sensitive start lost near the sensitivity
---------------------------------------------------

With the preamble 0.5 ms after RANGE falls (1.5 ms after EN), the
sensitive packet at 6.32 mV, 1 dB above the model's sensitivity, lost its
first two preamble marks at tt (packet_sens, ``make acquire-sens``). The
RANGE change lifts thr by about 31 mV within 0.2 ms (design failures, note
34), and at the preamble thr was still 24 mV above bbp against a bbp step
of 7 mV. The packet decoded at 20 mV, which is why the signoff run had not
shown it. With the preamble 1.5 ms after RANGE falls it still failed (thr
6.9 mV above bbp), and with 2.5 ms it decoded with thr 2.1 mV above bbp. The
quick start is now the preamble 2.5 ms after RANGE falls, 3.5 ms after EN,
and packet_sens runs it.

47. CHIP pulse after EN
-----------------------

CHIP went high for 42 to 50 us, 35 to 61 us after EN, at every corner and in
every packet run, ahead of the preamble (packet_fast, ``make acquisition``).
bbp sits at VDD until the filtered NTAIL line turns the bb_amp tail on,
about 0.1 ms after EN. Before that the averager's own bias arrives through
the PMOS gate line, its Miller node dips by about 24 mV while the output
pull-up is still weak, and the Miller capacitor carries the dip onto thr,
which fell 20 to 55 mV below bbp. The bias block now holds the slicer's
output low (SLOFF) until a copy of one tail unit carries more than a third
of a unit's current, 156 to 192 us after EN (bias_op, three corners). The
first cut released the slicer's branches and its output together, and left
a 0.2 us pulse at the release at every corner. The slicer now keeps ONB for
its branches and takes SLOFF on a separate HOLD input that only pulls its
output low.

48. CHIP pulse at a RANGE fall
------------------------------

When RANGE falls, the bank switches of bb_amp kick bbp up by about 23 mV
for a few microseconds, and CHIP pulses for about 10 us (packet_sens, tt,
1.02 ms). The pulse falls inside the quick start's warm-up, 2.5 ms before
the preamble, and is counted by the decoder as warm-up edges. It is not
fixed. Dummy switches that make the kick common to bbp and bbn, or a short
hold of the slicer's output at RANGE edges, would remove it. It is listed
in signoff/pending.

49. Output-stage current raised with the fast IAVG
--------------------------------------------------

The first trial of a faster fast-range averager doubled IAVO as well as the
fast IAVG, to keep the output stage above the pair current. The sensitive
averager's offset rose from 0.19 to 0.25 mV and trip_sigma_sens reached
3.97 sigma at tt against 3.9 (model bench, tt, scratch copy of the bias
block), because the sensitive X level follows the output-stage current.
IAVO was kept at 50 nA. The fast phase margin stays at 78.8 degrees or more
with 150 nA of fast IAVG (stab, CI run of commit 71b1629).

50. Averager bench at the old fast current
------------------------------------------

avg_dc drives the averager from ideal sources, and its fast IAVG was still
100 nA after the bias block moved to 150 nA, so the first signoff run after
the change judged avg_rest_fast at the old current (0.01 mV, clean-clone
run of commit ac22372). The source now gives 150 nA, and the row reads -0.013,
-0.012 and -0.017 mV at tt, ss_cold and ff_hot (CI run of commit 71b1629).
No other bench holds an ideal IAVG source.

51. Warm-up pulses after an EN low, and current with EN low
-----------------------------------------------------------

With no carrier, EN low for 20 us, 200 us or 2 ms and then high gave one
CHIP pulse before the preamble in 17 of 18 runs at tt, ss_cold and ff_hot
(2 to 12 us fast, 190 to 283 us sensitive), and a supply ramp with EN high
gave two. While EN is low nothing drives the gate X of the averager's
output stage, which floats on the Miller capacitor at about 0.44 V (tt).
The output NMOS then sinks current through the reset switch and holds thr
and bbp near 1.2 to 1.6 V, so bbp rises above thr when EN rises, before
the slicer hold releases. The same stage draws 0.37 to 0.45 uA 2 ms after
EN falls and keeps drawing while EN stays low. The DC operating point puts
X at 0 V through gmin, which is why every packet deck was clean; X loses
its charge only by leakage, so a powered channel does not reach that state
by waiting. Not fixed. A switch that pulls X to VSS while EN is low would
be a circuit change, which was not made. The README and datasheet state the
restriction, and signoff/pending lists warmup_restart and en_low_current.

52. Preamble bits lost after a RANGE rise
-----------------------------------------

From a settled sensitive-range channel, RANGE rising one 25 us chip before
a 20 mV fast preamble lowers thr about 35 mV below bbp, as the averager's
fold node carries charge onto thr at a range change (datasheet, section 3).
CHIP then goes high about 15 us later for about
140 us, and 1 or 2 of the 6 preamble bits are wrong at tt, ss_cold and
ff_hot, while the data bits decode. The same sequence decoded on commit
974f8a6. Not fixed. The datasheet's timing table gives it as failing, and
signoff/pending lists range_rise.

53. CHIP pulse on a rising supply step
--------------------------------------

A +10 mV VDD step in 1 us at tt moves bbp - thr by 9.5 mV and fires a CHIP
pulse in both ranges, while a falling step does not. bbp hangs from VDD
through the bb_amp loads, and thr follows VDD only through the averager.
No limit covers supply rejection, so nothing is fixed. The datasheet,
section 4, states it, and signoff/pending lists supply_step.

54. Model bench time-out in a whole run
---------------------------------------

The clean-clone CI run of commit 2d9d409 stopped the model bench at tt
after its 10-minute time-out, so the model rows had no value at tt and
signoff failed; its slicer deck alone took 8.2 minutes beside the other
benches. Run alone (``signoff sim`` of the model bench at tt, sq_det and
bb_amp extracted, the other blocks as schematic), the bench took 6.4
minutes and met every model row, so the earlier whole runs had passed with
little room. The time-out is now 30 minutes, as for the other long
benches; no figure or limit changed. In the clean-clone CI run of commit
2efb3e8 the bench took 11.7 minutes at tt and gave every model row a value.
