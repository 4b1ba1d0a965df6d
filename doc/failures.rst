Design failures
===============

Each failure met while the first cut was brought up, with its cause and fix.

Inner Miller loop oscillation
-----------------------------

The first cut (Cm1 of 7.2 pF, Cm2 of 0.1 pF, output quiescent current of
160 uA, A_ac near 27) oscillated at about 12 MHz in every transient at tt,
with N2 swinging between the rails. The loop bench read a phase margin of 72
degrees at the same time, because the probe between OUT and the divider leaves
the inner loop closed and its right-half-plane poles add phase lead.

The cause was an inner-loop gain far above the paper's. The product
(Cm1/C1)(A_ac gm3 + gmf) was about 60 times the paper's value against the same
500 pF, so the inner loop crossed near 40 MHz, past the stage-2 phase dip and
the zero gmb/Cm1.

The fix lowered A_ac to about 4 (a wider M17), raised Cm2 to 9.8 pF, cut
the output quiescent current to 90 uA, shortened M12 and M13 to 0.18 um, and
doubled the cascode current so that gmb is about 9 gm1. The ringing row now
runs the closed loop in transient at every load and gain code.

Start-up branch left on at ss_cold
----------------------------------

At ss_cold VBN settles near 0.55 V, where the start-up sensor XMS2 (2/1)
could not pull SX below the weak pull-up XMS1. The start-up injector stayed on
and shifted the bias, so OUT ended 0.55% low after the 1 ms ramp. XMS2 is now
10/0.5.

Slow VBN after a fast ramp
--------------------------

VBN drives 40 pF of fold-sink gates from a 5 uA branch. After a 1 us ramp at
ss_cold it took about 40 us to settle, and OUT sat at the rail in the meantime.
XMS4, a follower from VDD gated by SX, now charges VBN until the sensor trips.
Start-up at ss_cold now takes 3.3 us (CI run of b72fae4).

Common-mode error at ff_hot
---------------------------

With the weak-inversion pair and the fold nodes near 0.3 V, the pair had only
about 0.18 V across it at IN = 0.25 V and ff_hot. The slope from 0.25 to 0.55 V
read 0.24% high at every gain code before any mismatch. VBNC now comes from a
diode at 10 uA per square instead of 20, so the fold nodes sit about 0.1 V
lower, and the systematic error at ff_hot is 0.008%.

Supply current over the limit
-----------------------------

Doubling the cascode current took the supply current at tt to 509 to 521 uA
against 500 uA. The bias branches now run at 5 uA instead of 10, the
beta-multiplier resistor was lengthened to hold that current, and the output
quiescent current was cut to 90 uA. The supply current at tt is 461 uA (CI run
of b72fae4).

Divider string above 40 kOhm
----------------------------

Units of 2.85/10 gave 45.6 kOhm at ss with high resistors and 110 C. The units
were then 3.3/10, a width that the kit's generator cannot draw, and are now
5.73/18.3, 39.6 kOhm in the same case (33.3 kOhm at tt).

Systematic offset at ff_hot
---------------------------

With 0.5 um load cascodes the whole-circuit error at IN = 0.2 V and ff_hot was
0.53% against 0.5%. N1 sits near 0.73 V and the mirror input NM near 1.04 V,
so the short cascodes let PA and PB differ by 36 mV, and the amplifier had a
systematic input offset of 1.0 mV (offset bench at ff_hot without mismatch).
M8A and M8B are now 180/2, which brings it to 0.62 mV, and the worst function
error to 0.34% (CI run of b72fae4).

Large-step limit cycle at 500 pF
--------------------------------

At ss_cold a falling 400 mV step at G = 2 into 500 pF left the loop in a limit
cycle near 22 MHz, with N2 swinging 0.35 to 1.0 V and M13 switching on and off.
The small-signal inner-loop margin there was about 44 degrees, but the current
of M13 grows with the swing, and with it the inner-loop gain. Halving the
M12 to M13 ratio to 1:5 cured it, and the falling edge now settles in 1.3 us.

Large-step limit cycle at 100 and 220 pF
----------------------------------------

A 400 mV step at G = 2 into 100 pF started a limit cycle near 40 MHz at every
corner but ff_hot, with OUT about 20 mV and N2 nearly rail to rail peak to
peak. With a 0.5 ns step the same cycle also followed large steps into 220 pF
at ss_cold, which the earlier 2 ns step had hidden.

The waveforms of the inner nodes gave the cause. During a fast swing of N2,
Cm2 pulls NA up, the diode M17 on NA turns off and Ra rises from about 8 kOhm
to the output resistance of M15. The ac-boosting gain then jumps for part of
each cycle, so the inner Miller loop gains loop gain exactly when it is
disturbed. Small steps never reached that point, which is why the ringing
row passed.

The attempts below were run on the schematic with a 0.5 ns step at tt, ss_cold
and ff_hot, with the loop and inner-loop testbenches at 100, 220 and 500 pF,
in design-time runs outside the project's configuration.

1. Output mirror 1:3, A_ac near 2.5 or 1.5 (a wider M17), Cm2 of 5 pF, and a
   50 to 200 pF MIM capacitor on OUT. Each still cycled at 100 pF at tt or
   ss_cold (the earlier record of this failure).
2. Cm2 of 2 pF with M17 five times wider. Still cycled at 100 pF at tt and
   ss_cold and at 220 pF at ss_cold. The inner-loop margin at 500 pF fell
   from 53 to 20 degrees at ff_hot.
3. Cm2 of 1 pF, M16 removed and M17 carrying all of M15's current (about half
   the ac-boosting gain). 100 pF settled at tt, but 220 pF at tt and 100 and
   220 pF at ss_cold still cycled, and the outer loop at ff_hot and 500 pF
   crossed 0 dB three times.
4. Cm2 of 1 pF with Ra as a 4 kOhm res_high_po resistor from NA to VDD. Every
   step settled at every load and the three corners, which confirmed the
   cause, but the inner loop at 500 pF kept only 3 to 6 degrees and the
   closed-loop response at tt and 500 pF peaked by 8.4 dB at 12 MHz. The
   Cm2-Ra zero then lies at 40 MHz, above the 500 pF inner crossing.

The fix keeps Ra as a resistor and Cm2 at 9.9 pF, so the zero lies near
2.5 MHz, below every inner crossing. Ra is 6.3 kOhm (A_ac near 4.3). M5 and M6
are 150/0.5 instead of 300/1, which lowers the capacitance on NB, and M10 is
20/1, which lowers the capacitance on N2. Every 400 mV step, 100 uA load step
and 40 mV step settles at every corner and load (CI run, see the README).

Inner-loop margin
-----------------

The inner-loop row (45 degrees, a stretch row) is missed at every corner. The
design-time attempts to raise it, each with the fix above in place:

1. An ideal extra transconductance of 1.9 and 3.8 mS in parallel with M6
   (two and three times gmb). The margin at 100 pF rose by 4 to 7 degrees and
   at 500 pF by 10 to 15 degrees, but the outer margin at ff_hot and 500 pF
   stayed near 50 degrees, because the load mirror sets it there.
2. A mirror of a quarter of the area (64/4), which makes its pole-zero
   doublet four times faster. The outer margin at ff_hot rose from 49 to 59
   degrees, and the offset sigma at ss_cold rose from 1.14 to 1.71 mV.
3. nfet_01v8_lvt cascodes, for a higher gm per current. The margin at 100 pF
   rose by 4 to 6 degrees, and the outer margin at ff_hot fell by 5 degrees.
4. 20 uA more in the output stage (M14 36/1 in the earlier sizing). The outer
   margin rose by 1.2 degrees.
5. A smaller Ra (5 kOhm). The inner margin at 100 pF rose by about 2
   degrees, and the outer margin at ff_hot fell by 2.5 degrees.

The window between the two inner crossings is set by gmb/Cm1 (36 MHz in the
pole and zero map) against the 100 pF crossing (near 40 MHz), and by the
unity-gain frequency spread of about 1.8 between ss_cold and ff_hot, which
comes from res_high_po and the MIM moving together. Closing it needs gmb near
20 gm1 (now about 10), which costs offset and supply current in the fold
sinks and the load mirror. The margins reached are given in the README.

Headroom at the crossings
-------------------------

The operating points at the crossings (``make operating-points``) showed M8A
and M8B up to 60 mV, XMN3 of the bias up to 74 mV and M14 up to 15 mV out of
saturation at hot crossings with low passives. M8A and M8B are now 360/2, M9,
M14 and M15 run at 1.3 uA per square so that N1 sits lower, and VBPC comes
from a 1.25 uA per square lvt diode and a res_high_po drop, which varies less
with the bias current. A regular-Vt load mirror, tried for its better
matching, left M5 250 mV in triode at ss with low passives and 110 C. M14 at
OUT 0.2 V and XMN3 at ss, low passives, 110 C and 1.62 V stay under 50 mV
(operating points page).

Overshoot after a supply ramp and after EN rises
------------------------------------------------

With the testbenches' 0.5 ns step, OUT rose to about 1.77 V (120% above
0.8 V) after a 1 us supply ramp and after EN rose, at tt and 100 pF. There
were two causes.

During a fast supply ramp, Cm2 couples the ramp on NA (tied to VDD through
Ra) into N2, about 18 uA at 1.8 V/us, before any bias runs. M11 and M13 turn
on and OUT follows the supply.

After EN rises, the fold sinks' 40 pF of gate capacitance and the M8 gates on
VBPC settled over several microseconds from 5 uA branches. The output stage
was alive long before, with N1 held low by the unbalanced pair, so OUT slewed
at the full current of M13 and overshot. A step from 0 to 0.8 V with the
bias already settled did not overshoot.

Attempts, in design-time runs at tt and 500 pF unless noted:

1. XMS5 pulls VBPC down with the start-up branch. The EN overshoot fell from
   122% to 58%.
2. An N1 clamp, an lvt NMOS from VDD with its gate on VBNC (and an ideal
   clamp at 0.45 to 0.6 V). The overshoot fell only to 40%, because N2 still
   charges to the rail.
3. VBN and VBPC branches four and two times stronger. No overshoot at tt and
   500 pF, but 21% at tt and 100 pF, 78% at ff_hot and 100 pF, and 120% after
   a 1 us ramp.
4. A soft start on the gate of M10 (ideal RC of 0.25 to 1 us). 4% at ff_hot
   and 100 pF after EN, but 47 to 100% at tt and 100 pF after a 1 us supply
   ramp.
5. HOLD from the bias holds N2 low through XMH. It follows EN through a
   0.9 MOhm resistor, so it is high from the start of a supply ramp, and is
   pulled low by XMHD once VBN, delayed by 0.45 us, has risen. With 3, this
   was taken: the worst peak is 5.6% at ff_hot and 500 pF, and the worst
   start-up time 3.4 us at ss_cold (CI run, see the README).

The stronger bias branches and HOLD's resistor cost about 20 uA at tt.

Phase margin at ff, 110 C and 1.62 V
------------------------------------

The crossing of ff at 110 C with the low supply and 500 pF, kept as the row
``phase_margin_low_supply``, stays under 50 degrees. The attempts:

1. The first cut read 45.6 degrees there on the schematic, with M8B 29 mV out
   of saturation.
2. Wider M9, M14 and M15 with Cm1 at 69 um gave 53 degrees on the schematic,
   but moved the 500 pF settling at ss_cold to 2.2 us, so it was not taken.
3. The present compensation and headroom fixes (M8B now keeps its margin
   there) read 49.3 degrees with the extracted core (CI run of a83874d), and
   49.6 degrees once the core was drawn with fewer fingers (signoff run of
   6da3a45).

The case is the fastest outer loop against the slowest output stage, the same
window that limits the inner-loop margin.

Crossings of the ranges
-----------------------

The crossings run (``make crossings`` on commit 58e9282, with the extracted
core) misses three rows outside the locked corners. The phase margin at G = 1
and 500 pF falls to 45.4 to 49.6 degrees at 110 C with low passives, where
gm1/Cm1 is highest, and the unity-gain frequency falls to 2.30 to 2.46 MHz
with high passives, where it is lowest. The two ends are the window of the
inner loop described above, and moving Cm1 moves the misses from one end to
the other. The function error reads 0.520% at ff, high passives, 110 C and
1.98 V, from a systematic input offset of -0.96 mV there. The short cascodes
(150/0.5) carry a VDS that differs by about 0.6 V between M5 and M6. These
cases are listed as pending.

CI run time
-----------

The whole of CI took 12.6 to 14.6 minutes on 8 cores, against a 10-minute
aim. Two causes were found by timing single runs at tt:

1. The 1 ms supply ramp held its fine step with one 400 MHz sine. The
   truncation-error step followed the sine's phase, so about a third of the
   steps were rejected, and each run took 105 s (101,000 time points for
   69,000 kept). Three 300 MHz sines 60 degrees apart (``bench/train.inc``)
   keep the step near 0.45 ns with almost no rejections: 46 s and 54,000
   time points, with the same figures.
2. Magic extracts every finger as a device of its own, so the extracted core
   held 117 transistors against 13 in the schematic, and device evaluation
   took most of each run. A start-up run with the core's parallel fingers
   merged (a scratch copy, for timing only) took 20 s against 43 s. The fold
   sinks, cascodes, load mirror and load cascodes are now drawn with half as
   many fingers of twice the width (75 transistors in the core) and the
   same total sizes. DRC and LVS pass, and one loop run at each end read
   2.52 MHz at ss_cold and a phase margin of 51.8 degrees at ff_hot, against
   2.52 MHz and 51.5 degrees before. A start-up run at tt now takes 33 s.

The benches also start their steps at 0.2 us in place of 1 us. signoff splits
its runs among the planted faults, and with three faults in the main
configuration the ten start-up runs of the start-up fault had two of the
eight cores. ``make signoff`` therefore asks for four runs a core. CI on a
clean clone of 6e55d43 then took 8.7 minutes (522 s), with the main
configuration's specification checks at 401 s and its faults at 63 s.
