Design failures
===============

Each failure met while the design was brought up, with its cause and fix.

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
and rising 40 mV step settles at every corner and load (CI run, see the
README). Smaller disturbances that drive N2 towards VSS at G = 1 started a
cycle of their own, which the N2 clamp now ends (section Cycle after a small
disturbance at G = 1).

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
sinks and the load mirror. The wider M11 of the window's fix (section Window
over the ranges) buys outer margin with inner margin, and the inner loop now
keeps 12.8 degrees at ss_cold and 100 pF (signoff run of 4f7fb12). In a rerun
of that run's load-step deck with N1, N2 and NG saved, a 100 uA step rings on
N2 at about 47 MHz and decays by a factor of about 1.5 every 50 ns, and every
step and load-step row is met.
The section Inner loop at light load records how the inner margin was then
raised to 20 degrees or more.

Inner loop at light load
------------------------

The window's fix left the inner Miller loop 12.8 degrees at ss_cold and
100 pF with G = 1 and IN at 0.4 V. Its gain follows the current of M13, so at
G = 2 with IN at 0.6 V and 100 uA drawn from OUT it kept 2.5 degrees at
ss_cold and 1.3 degrees at ff with high passives, -10 C and 1.98 V, and a
100 uA load step rang on N2 at about 50 MHz with a damping factor near 0.02.
The crossing lies near gmb/Cm1, so the margin left is set by the pole of Ra
with the capacitance of NA and N2, and by the capacitance on N1.

The attempts below were design-time runs on scratch copies with the extracted
core and the second and output stages as schematics. Each column is the worst
point of its kind: the inner margin at G = 2, IN 0.6 V, 100 uA drawn and
100 pF at ss_cold and at ff_rchigh_m10_1v62 with 1.98 V, the outer margin at
G = 1 and 500 pF at ss_rclow_110_1v62 with IN at 0.2 and 0.4 V, and the
unity-gain frequency at ff_rchigh_m10_1v62.

.. list-table::
   :header-rows: 1

   * - Change
     - Inner, ss_cold (deg)
     - Inner, 1.98 V (deg)
     - Outer, IN 0.2 V (deg)
     - Outer, IN 0.4 V (deg)
     - UGF (MHz)
   * - None (the landed design)
     - 2.5
     - 1.3
     - 50.3
     - 52.4
     - 2.57
   * - 1. M9, M14 and M15 at half length and half width (l = 0.5), M11 7/0.5
     - 8.1
     - 6.4
     - 54.7
     - 56.4
     - 2.55
   * - 2. As 1, with Ra at half (1.41/13) and M15 at twice its width
     - 21.3
     - 20.5
     - 50.1
     - 52.7
     - 2.59
   * - 3. As 1, with Ra at two thirds and M15 at 1.5 times its width
     - 16.9
     - 15.7
     - 52.0
     - 54.2
     - 2.57
   * - 4. As 2, with M11 at 5 um
     - 25.2
     - 24.6
     - 47.3
     - 50.1
     - 2.60
   * - 5. As 2, with M9, M14 and M15 at l = 0.35 and the same W/L
     - 22.2
     - 21.1
     - 52.0
     - 54.5
     - 2.58
   * - 6. As 2, at l = 0.25
     - 22.4
     - 20.8
     - 53.5
     - 55.8
     - 2.57
   * - 7. As 5, with M11 at 6 um
     - 24.1
     - 23.2
     - 51.0
     - 53.5
     - 2.58
   * - 8. As 7, with M12 and M13 at l = 0.15
     - 25.8
     - 25.5
     - 50.4
     - 52.9
     - 2.59
   * - 9. As 6, with M15 trimmed to about 38 uA, M11 at 7 um and the bias cut by 15 uA
     - 26.1
     - 24.8
     - 49.5
     - 52.9
     - 2.60
   * - 10. As 9, with Cm2 of four units
     - 26.9
     - 25.9
     - 51.5
     - 54.9
     - 2.61
   * - 11. As 9, with Cm2 of five units
     - 26.4
     - 25.2
     - 50.2
     - 53.6
     - 2.61

Attempt 2 holds the levers that work: a lower Ra raises the NA and N2 pole,
and a larger gma keeps A_ac. The shorter M9, M14 and M15 take gate
capacitance off N1 and give outer margin back, which M11 then spends on the
inner loop. Attempt 8 bought 2 degrees of inner margin for less outer margin
than M11 does, but the shorter M13 leaks 1.8 uA with EN low at ff_hot and
left OUT at 36 mV against 10 mV, so it was not taken. Cm2 of 9 and 12 units
cost 2 to 4 degrees in both loops. Three more levers did not help:

1. M10 at 10/0.5 or 14/0.7 in place of 20/1. The outer margin rose by 3 to
   7 degrees, but M10's current rose from 24 to 28 or 34 uA and the currents
   of M14 and M15 with it, about 27 uA or more at tt.
2. M9, M14 and M15 from one finger of 1.125 um (4, 15 and 5 fingers). The
   narrow fingers moved the currents and cost 5 degrees of outer margin with
   IN at 0.2 V. One finger of 4.5 um for all three put M15 at 30 uA and the
   outer margin at 49.2 degrees.
3. The 20 uA VBN reference cut to 5 uA. The supply current at tt fell to
   488 uA, but VBN had not settled when HOLD released N2, and OUT rose 41 to
   65% above 0.8 V after a 1 us ramp at ff_hot and 28 to 44% after EN.

Cm2 of four units (attempt 10) passed every small-signal row, but in the
signoff run of that design the function row read 7.3% at ss_rclow_110_1v62.
A 200 mV input step at G = 1 into 500 pF there left the loop in a limit cycle
at 4.6 MHz, with OUT 77 mV and N2 0.92 V peak to peak, and M13 turning off in
each cycle. With five units the rising step passed, but once the second and
output stages were drawn the falling 400 mV step (IN 0.6 to 0.2 V) at G = 1
cycled at OUT 0.2 V for the whole window. Six units settle every step in
0.5 us or less there, so Cm2 stays at six units, and the project row
``settling_g1`` now steps OUT by 400 mV at G = 1 into 100 and 500 pF at every
corner.

With six units and the drawn stages the outer margin with IN at 0.2 V read
49.2 degrees. The fold sinks were then cut from 105 to 100 uA (XMN1 at 5%
under their density), which lowers gmb by about 5% and frees 10 uA. That read
50.3 degrees at the top with IN at 0.2 V and 53.4 with IN at 0.4 V, and 20.5
to 22.8 degrees of inner margin at the worst points, least at ss with high
passives, -10 C and 1.98 V.

The HOLD delay followed the slower VBN. With the VBN reference at 10 uA the
peak after EN at ss_rclow_110_1v62 and 500 pF read 11.2% and after a 1 us ramp
11.6%, against 10%, because HOLD released N2 while VBN was still 40 mV low and
OUT slewed with N1 at its lower limit. XRD at twice its length (a 0.9 us
delay) brings both to 8.9%, and the start-up time at ss_cold to 4.0 us. The
VBN reference at 20 uA read 8.1% but needs the 10 uA that the gma path takes.

The trade chosen is the specification's 50 degrees with IN at 0.2 V over the
inner loop's design target of 25 degrees. In the signoff run of 02c3bd3 the
inner margin reads 22.9 degrees or more at the locked corners and 21.2 at
ff_rchigh_m10_1v62 with 1.98 V, the outer margin 53.7 degrees at the top with
IN at 0.4 V and 50.6 with IN at 0.2 V, and the ring on N2 falls by 4.3 or more
per cycle at the locked corners and 3.0 at the 1.98 V crossing. Over the 24
crossings (crossings run of 02c3bd3) the inner margin at G = 2, IN 0.6 V and
100 uA drawn is least at ss with high passives, -10 C and 1.98 V, 20.5
degrees.

Headroom at the crossings
-------------------------

The operating points at the crossings (``make operating-points``) showed M8A
and M8B up to 60 mV, XMN3 of the bias up to 74 mV and M14 up to 15 mV out of
saturation at hot crossings with low passives. M8A and M8B are now 360/2, M9,
M14 and M15 run at 1.3 uA per square so that N1 sits lower, and VBPC comes
from a 1.25 uA per square lvt diode and a res_high_po drop, which varies less
with the bias current. A regular-Vt load mirror, tried for its better
matching, left M5 250 mV in triode at ss with low passives and 110 C. M14 at
OUT 0.2 V and XMN3 at ss, low passives, 110 C and 1.62 V stayed under 50 mV
until the weak-inversion bias (section Window over the ranges), which brought
XMN3 to 122 mV in design-time runs. In the operating-points run of 4f7fb12
every device kept 50 mV or more, the least being M8A with 53 mV at ff, high
passives, 110 C and 1.98 V.

The inner loop's fix (section Inner loop at light load) cut the fold sinks to
100 uA and the VBPC branch to 5 uA with XR2 at 0.35/88. The lower mirror
current moves NM up and PA down, and the operating-points run on 91079a3 read
M8A at 32 mV at the same crossing with IN at 0.2 V (8 of 96 runs under
50 mV), and M7A and M7B at 69 to 70 mV. The VBPC drop sets the split between
the two, and it moves them fast: XR2 at 82 um gave M8A 61 mV and M7B 49 mV,
and at 78 um 81 and 35 mV (design-time runs at the four crossings where they
are least). XR2 is now 0.35/83.5, and the operating-points run of 02c3bd3
reads 54 mV for M8A, M7A and M7B, the least of every device.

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

HOLD ends the overshoot to the rail but leaves a peak. At ss_rclow_110_1v62
and 500 pF OUT rises 8.72% above 0.8 V after a 1 us supply ramp and 8.86%
after EN rises (datasheet rows of the CI of 7996f0a). The README and the
datasheet had said that OUT comes up without a spike on the shared line; they
now point to those rows.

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
window that limits the inner-loop margin. The wider M11 of the window's fix
(section Window over the ranges) brings it to 53.9 degrees (signoff run of
4f7fb12).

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
(150/0.5) carry a VDS that differs by about 0.6 V between M5 and M6. The
window's fix (section Window over the ranges) meets every row at every
crossing in the crossings run of 4f7fb12: 52.4 degrees and 2.57 MHz at the two
ends, and a function error of 0.435% at worst.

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

Window over the ranges
----------------------

The crossings run of the design before this change (``make crossings`` on
commit 637456b, extracted core) read a unity-gain frequency of 2.30 MHz at ff
with high passives, -10 C and 1.62 V, and a phase margin of 45.8 degrees at
G = 1 and 500 pF at ss with low passives, 110 C and 1.62 V. The unity-gain
frequency follows gm1/(2 pi Cm1) and spread by 2.22 over the crossings. The
beta multiplier ran in moderate to strong inversion, so its current went as
1/(mu R^2), and the passives and the fast transistors both moved gm1 against
Cm1. The two crossings are now locked corners, and the window was widened
with two levers, each tried first in design-time runs on a scratch copy.

The bias. XMA and XMB1 to XMB4 now run in weak inversion (40/1 and four
160/1, about 0.12 uA per square) with K = 16, so the current is near
n UT ln(16)/R and gm1 of the weak-inversion pair follows 1/R. XR1 is 1.41/82.2
for the same 4.8 uA at tt, and XR2 is 0.69/86.8, which shares the headroom
between XM7 (cold, low passives) and XM8A (hot, high passives). The spread
over the 24 crossings fell from 2.22 to 1.84 in design-time runs, with the
bottom moved from 2.30 to 2.61 MHz by a tail of 64/2 in place of 60/2. The
wider tail costs no supply current, because the fold sinks set the first
stage's total current. Attempts:

1. K = 4 with 80/1 devices (gm1 spread 1.47 between the two ends in an
   operating-point screen), K = 8 with 80/1 (1.45) and K = 16 with 40/1
   (1.43, taken). Longer devices did not help, and the bias current's move
   from 1.62 to 1.98 V fell from 5.5% at K = 4 to 2.7% at K = 16.
2. Six Cm1 units of 27.8 um (9.3 pF) set the bottom at 2.63 MHz but cost
   3.9 degrees at the top. The tail at 64/2 cost 2.1 degrees and was taken.
   Raising the whole bias instead would have cost about 23 uA at tt.
3. An input pair of the same area at 600/1.5 raised gm1 by 15 to 25%, but its
   gm/Id fell less from -10 to 110 C than the bias current rose, so the
   spread grew to 1.97 and the margin at the top fell by 5 degrees. Not
   taken.

The bias lever alone raised the margin at the top by only 1 degree (46.8
degrees at 4.59 MHz, with the first tail), because the non-dominant poles
fall with the bias current as the unity-gain frequency does. With the tail
that sets the bottom at 2.61 MHz the top read 44.7 degrees at 4.72 MHz.

The margin at the top. Ideal elements in a scratch copy ranked the levers at
ss_rclow_110_1v62, G = 1 and 500 pF, from 45.8 degrees:

.. list-table::
   :header-rows: 1

   * - Lever (ideal unless marked)
     - Margin (deg)
     - Inner margin, ss_cold, 100 pF (deg)
   * - None
     - 45.8
     - 20.0
   * - Ideal load mirror, M5's current copied into N1
     - 66.7
     - 14.7
   * - Mirror of a quarter of the area, 64/4 (transistors)
     - 54.7
     - 13.2
   * - Extracted capacitance of TAIL, NB and NA removed
     - 47.1
     - 27.6
   * - Extracted capacitance of N1 removed (160 fF)
     - 48.9
     - 17.3
   * - 10 pF from VBNC to VSS
     - 49.1
     - 10.4
   * - 0.5 mS more gm3 in the output stage
     - 52.0
     - 19.6
   * - 0.5 mS more gmf in the output stage
     - 48.0
     -

The mirror's doublet is worth about 20 degrees, but it cannot be bought back
cheaply. A capacitor that feeds the mirror forward helps only if its current
enters N1 with the opposite sign to NM's swing, and the only node that swings
that way (PA) swings a third as far, so it would need about 36 pF. Degeneration
has no headroom under XM7 (52 mV at ff_rchigh_m10_1v62), and the resistors'
mismatch would add offset of about 0.38 V times dR/R. The output stage's gm3
gives most for the least, so M11 is now wider at the same current:

1. M11 at 7/0.5 in place of 3.5/0.5: 51.7 degrees at the top, inner margin
   14.4 degrees at ss_cold and 100 pF, every step and load-step row met.
2. M11 at 14/0.5: 54.8 degrees, but the 100 uA sourcing load step at ss_cold
   and 100 pF cycled for its whole window (OUT 16.1 mV and N2 144 mV peak to
   peak, load settling 3.49 us). Not taken.
3. M11 at 9/0.5, taken, with Ra moved under the fold sinks with its NA end
   up, which cuts NA's trunk from 447 to 138 um and its capacitance to the
   substrate from 147 to 122 fF, worth about 1.4 degrees of inner margin.

With both levers the top read 51.2 degrees with Cm1 at six units of 28.3 um
and 52.4 degrees with the six units of 28.6 um (4.57 MHz), where the bottom
reads 2.57 MHz. Four further levers were tried on the combined design:

1. 3 and 8 pF from VBNC to VSS (ideal): the margin at the top rose to 52.0
   and 52.5 degrees, but the inner margin at ss_cold and 100 pF fell to 3.3
   and 1.8 degrees. Not taken.
2. Cm2's bottom plate on N2 instead of NA: 0.3 degrees more inner margin and
   0.2 degrees less at the top. Not taken.
3. M9, M14 and M15 a quarter wider, at the same currents: 0.6 degrees less at
   the top and 1.3 degrees less inner margin. Not taken.
4. An input pair of the same area at 200/4.5, whose gm/Id falls with
   temperature as the bias current rises. The spread between the two ends
   fell from 1.77 to 1.71, but gm1 fell by 17%. With Cm1 at six units of
   26 um (8.2 pF) the bottom came back to 2.61 MHz and the top fell to
   46.1 degrees, because the non-dominant poles fall with Cm1. With the tail
   at 80/2 instead, the bottom read 2.51 MHz and the top 51.7 degrees at
   4.25 MHz, since the longer pair and the smaller cascode current lower the
   poles at NB and TAIL. Not taken.

Cm1 stays at 9.9 pF, and the crossings run of 4f7fb12 reads 2.57 to 4.66 MHz
at 500 pF, a spread of 1.81, with every row met at every crossing. The trade
between the two ends is this. With the spread that remains (about 1.77
between ss_rclow_110_1v62 and ff_rchigh_m10_1v62), a bottom of 2.6 MHz leaves
51.2 degrees at the top at IN 0.4 V and 49.0 degrees at IN 0.2 V, under the
specification's 50 degrees. The phase margin was chosen, so the bottom sits
at 2.57 MHz against the 2.5 MHz limit, under the 2.6 MHz target, and the top
reads 52.4 degrees at IN 0.4 V and 50.3 degrees at IN 0.2 V, under the
52-degree target (signoff run of 4f7fb12). Most of the remaining spread is
the passives' (about 1.65), which the bias cannot follow, because the MIM's
spread is not the resistor's.

Notch on the rising step at G = 2
---------------------------------

Before the window was widened (commit 637456b), the rising 400 mV step at
G = 2 into 500 pF was not monotonic at tt and ff_hot. OUT stopped at 0.893 V
at tt and fell by 8.6 mV, and at ff_hot it stopped at 0.969 V and fell by
34.7 mV, before it rose to its final level (settle testbench, 0.5 ns step,
extracted core, design-time runs). The steps into 100 and 220 pF were
monotonic.

The cause is the slew of N2. While the input pair is fully switched, N1 sits
at its lower limit (0.31 V at tt, 0.34 V at ff_hot), where M9, M14 and M15 are
off and the inner loop is open. N2 then rises only at the current of M10 into
Cm2, about 2.3 V/us at tt, so the current of M13 ramps rather than steps and
OUT accelerates. OUT reaches the slew rate that the tail current sets through
Cm1 (about 3 V/us) only near 0.84 V at tt and 0.93 V at ff_hot. N1 then
leaves its limit and overshoots to 0.73 V (0.77 V at ff_hot), and M9 with the
gma path pulls N2 from 1.32 to 0.65 V within 25 ns (1.49 to 0.25 V within
30 ns at ff_hot). M13 drops
from 1.45 mA to 22 uA (2.0 mA to 3 uA) while M14 sinks up to 220 uA (460 uA),
so OUT falls until the inner loop has recovered. At ff_hot the divider's
lead capacitor makes FB lead OUT/2 by about 29 mV during the slew, so FB
passes IN by 10 mV and the pair reverses as well. HOLD stays low throughout.

The candidates were separated with the same deck at tt and ff_hot:

1. M9 and M10 at twice their width, which doubles the slew current of N2 at
   the same operating point. The step is monotonic at both corners and
   settles in the same time (0.60 and 0.42 us). At 1.25 times the width the
   step is monotonic at tt and keeps a 9.4 mV notch at ff_hot.
2. An ideal clamp that holds N1 above 0.5 V keeps the inner loop closed. The
   step at tt is monotonic.
3. An ideal clamp that keeps M13 above 84 uA leaves a 7.9 mV notch at tt, so
   the class-AB hand-over follows from the fall of N2 and is not the cause.
4. Without the divider's lead capacitor the notch at tt is 12 mV at
   0.966 V, and ff_hot overshoots by 71 mV. With one of its three units,
   9.1 mV and an overshoot of 28 mV. That capacitor only moves the event
   below the final level.
5. An ideal clamp of NA at VDD turns the event into overshoots of 5 mV at tt
   (followed by a 66 mV dip) and 149 mV at ff_hot, so the Cm2-Ra path takes
   part in the recovery rather than causing it.

Removing it with attempt 1 costs 24 uA at tt, which the supply budget does not
have. The wider M11 of the window's fix (section Window over the ranges) needs
a smaller swing of N2 for the same current in M13, so it removes most of the
notch for free. In the signoff run of 4f7fb12 the rising step is monotonic
at tt and ff_hot, and at ss_rclow_110_1v62 and 500 pF it keeps a plateau near
0.9 V with a dip of 1.5 mV, outside the 1% band. No step overshoots its final
level, and the slowest settles in 0.77 us.

Offset that follows the supply
------------------------------

Without mismatch the input offset ran from -0.49 to +0.23 mV at 1.62 V and
from -0.96 to -0.13 mV at 1.98 V over the 24 crossings before the window was
widened (commit 637456b), and the function error at ff, high passives, 110 C
and 1.98 V read 0.521%. The runs below were made on that design. The offset follows
the voltage between NM and N1, the drains of the two mirror branches. NM sits
one lvt gate voltage below VDD and N1 at the gate voltage of M9, so NM - N1
runs from -0.18 V (ss, low passives, -10 C, 1.62 V) to 0.56 V (ff, high
passives, 110 C, 1.98 V).

Ideal what-if runs at that worst crossing split the offset, on the extracted
core for the first four rows and on the schematic (which reads the same
-0.961 mV) for the last two. A branch held at a voltage keeps its current,
which an ideal source passes on to the node it came from.

.. list-table::
   :header-rows: 1

   * - What-if at ``ff_rchigh_110_1v98``
     - Offset (mV)
   * - None
     - -0.961
   * - Drain of M5 held at V(N1)
     - -0.292
   * - Drain of M8A held at V(N1)
     - -0.668
   * - Both
     - -0.002
   * - Drain of M3 held at V(NB)
     - -0.318
   * - Drain of M1 held at V(NB)
     - -0.931

Two thirds of it come from the cascodes M5 and M6 and the fold sinks. With
0.93 V across M5 and 0.37 V across M6, the drain-induced barrier lowering of
the 0.5 um cascodes puts FA 4.7 mV above NB. The fold sinks sit at 0.24 V,
only 67 mV above their VDsat of 0.176 V, on the knee of their output curve
with gds of 23 to 26 uS. A lone 300/8 sink at 100 uA reads 23.5 uS at 0.24 V,
8.9 uS at 0.30 V and 5.6 uS at 0.35 V, the same at 600/16, so the length does
not help. The 4.7 mV thus becomes 0.11 uA, 0.63 mV at the input. The other
third is the same effect in the load mirror. M8A and M8B (0.27 V against
0.82 V) put PB 4.9 mV below PA, and M7A and M7B, 73 mV above their VDsat,
turn that into current at about 10.5 uS. The pair's drains add 0.03 mV.

Attempts, from operating points on the schematic, which match the extracted
core here, with the phase margin at ``ss_rclow_110_1v62``, G = 1 and 500 pF
on the schematic (49.2 degrees unchanged, 45.8 extracted):

.. list-table::
   :header-rows: 1

   * - Change
     - Worst offset (mV)
     - Phase margin (deg)
   * - M5 and M6 150/1
     - -0.795
     -
   * - M5 and M6 300/0.5
     - -0.702
     -
   * - M5 and M6 300/1
     - -0.585
     - 48.4
   * - M5 and M6 300/2
     - -0.609
     -
   * - M5 and M6 600/2
     - -0.505
     -
   * - M5 and M6 600/1
     -
     - 43.5
   * - M8A and M8B 720/4
     - -0.866
     - 40.6
   * - M5 and M6 300/1, M8A and M8B 720/4
     - -0.489
     - 40.5
   * - M3 and M4 600/8
     - +70
     -
   * - Fold nodes 30 and 60 mV higher (ideal source on the cascode gates)
     - -0.740, -0.623
     -
   * - Drain of M5 held 0.25 V above FA (ideal)
     - -0.09 to +0.34
     -

Longer cascodes load NB and FA and cost margin at the top of the window, and a
longer mirror cascode costs far more. M3 and M4 at 600/8 doubled the sink
current, because VBN is set for the drawn ratio, so the sinks' density can
only fall together with XMN1 and XMN3 of the bias. The fold nodes can rise by
about 20 mV at most, since the pair keeps 71 mV at ff_hot with IN at 0.2 V.
The ideal drain of M5 at a fixed height above FA, independent of the supply,
meets 0.5 mV at the 17 crossings where its operating point converged (the
ideal circuit latched at the other seven). It needs an extra cascode over M5
whose gate sits about 0.25 V above VBNC. An lvt device on VBNC gives only
0.10 to 0.15 V (150/0.5 at 90 uA, ff and 110 C, reads 0.44 V against 0.55 V
for the nfet_01v8 cascode), which leaves M5 at the knee of weak inversion, so
it takes a new bias line and a new port on the core. No change was taken.

The weak-inversion bias of the window's fix lowered the sinks' current at the
hot crossings with high passives, and the crossings run of 4f7fb12 reads
-0.37 to +0.17 mV at 1.62 V and -0.78 to -0.17 mV at 1.98 V. Four crossings at
1.98 V stay beyond 0.5 mV (worst -0.78 mV at ``ff_rchigh_110_1v98``), and the
function error there is 0.435% against 0.5%. One more attempt was made on the
widened window: fold sinks at 600/8 with XMN1 at 108/8, for the same current
at half the density. The offset grew to -2.34 mV at ``ff_rchigh_110_1v98``,
and the unity-gain frequency at ss_rclow_110_1v62 fell from 4.57 to 3.40 MHz,
so it was not taken and its cause was not pursued. The fold sinks at 100 uA
of the inner loop's fix (section Inner loop at light load) took the worst to
-0.58 mV at ``ff_rchigh_110_1v98``, the one crossing left beyond 0.5 mV, with
a function error of 0.330% there (crossings run of 02c3bd3). The miss is
listed as pending.

Model settling
--------------

At the points where the model sweep compares the model with the transistors
(G = 2, 100 and 500 pF, tt, ss_cold and ff_hot) the model settled 7 to 20%
faster than the transistors, and at G = 1 it settled slower. The open-loop
gain of the model against the transistors' loop testbench at tt showed the
cause: the model's phase stayed near -90 degrees up to 50 MHz, while the
transistors lagged by 23 degrees more at the 3.4 MHz crossing (phase margin
66 degrees at G = 1 and 500 pF, against about 90 in the model). A small step
of 4 mV at G = 2 settled 10% faster in the model as well, so the miss was in
the small-signal loop and not in the slew alone. The first stage's
transconductance, from the block run that the model already made, lags by
25 degrees at 3.4 MHz and 51 degrees at 10 MHz, which is one pole at 8.05 MHz
(the fold nodes with the load mirror) within 2 degrees up to 30 MHz. No other
block lags by more than 1.3 degrees at 10 MHz.

The attempts below were each run at the 24 compared points (G = 1.25 and 2,
up and down, 100 and 500 pF, tt, ss_cold and ff_hot) against the transistor
settle testbench on the schematic divider and bias, then on the extracted
blocks.

.. list-table::
   :header-rows: 1

   * - Attempt
     - G = 2 (12 points)
     - G = 1.25 (12 points)
   * - 1. The fold pole from the first stage's run, gm1 at 1 kHz instead of
       at the crossing, and the divider's lead as a zero and a pole in the
       feedback (tt's lead at every corner)
     - -8.1% at 500 pF and -9.1% at 100 pF, tt, rising step (the other
       points were not run)
     - not run
   * - 2. As 1, with the input pair's current as tanh of its overdrive
       between the slew currents in place of a hard limit on the dominant
       state, which brought the slope from 0.2 to 0.6 of the step from 2.87
       to about 2.6 V/us, as in the transistors
     - -11.4 to +15.9%, the worst at ss_cold and ff_hot, where the lead
       differs from tt's
     - -25.3 to +26.9%
   * - 3. The lead from a run of the divider at each corner (unit
       resistance, switch, lead capacitor and FB's capacitance with the
       input pair's gate), and IN ramped over 10 ns as in the transistor
       testbench
     - -0.3 to +7.0%, every point within 10% (extracted blocks with the
       bias resistors shortened, a4be35e); -0.4 to +6.8% with the designed
       ones (77213fe)
     - -22.4 to +24.9%, six points beyond 10% (a4be35e); -24.0 to +3.6%,
       five points beyond 10% (77213fe)

With attempt 3 the model's loop gain lies within 1 dB and 2 degrees of the
transistors' up to 5 MHz at tt, at 100 and 500 pF and at G = 1, 1.25 and 2,
and its unity-gain frequency reads within 5.2% at the three corners. At G = 2
the settling agrees within 7.0% at every point (``make model-sweep`` on
da695ef, the model settling sweep). At G = 1.25 the transistors settle in
0.21 to 0.38 us, where 10% is 21 to 38 ns, and effects of that size remain.
A 4 mV step at tt settles 15 ns later in the transistors than the step
response computed from their own loop gain, which no block run shows. A
falling 400 mV step drives N2 onto its clamp (section Cycle after a small
disturbance at G = 1), and the second stage's recovery from there, which the
model leaves out, is now quicker than the rise: at ss_cold and 500 pF the
transistors settle in 0.280 us down against 0.381 us up, where the recovery
from a saturated second stage took 0.458 us before the clamp. The model reads
-17.0 to +24.5% at G = 1.25, five of the twelve points beyond 10%, slower than
the transistors on the falling steps at tt and 100 pF and at ss_cold and
faster at tt and 500 pF. An overshoot near the band's edge also moves a figure
by up to a quarter when it crosses the band in one and not the other, which
read +25% at ff_hot and 100 pF in the run of a4be35e and +3.6% in that of
77213fe. The G = 1.25 points are listed as pending.

Resistor models of the drawn widths
-----------------------------------

Magic extracts a drawn res_high_po as the kit's model of its width
(``sky130_fd_pr__res_high_po_0p35``, ``_1p41``, ``_5p73``), while the
schematics named the generic model with ``w``. Every schematic now names the
model of its drawn width, so that the schematic and the extracted netlist
name the same device. A check of the two in ``sky130.lib.spice`` read the
width models 2 to 13% above the generic one at equal length, and the bias
resistors were first shortened for it (XR2 to 73.75 um). The models that
signoff runs (the kit's combined, continuous models) give the two the same
value, so the shortened XR2 lowered VBPC and left M7A and M7B 19 mV of headroom
at ss_rclow_110_1v62 (``make operating-points`` on a4be35e), against 54 mV
before. The lengths are back at their designed values (XR1 82.2 um, XR2
83.5 um, XRH and XRD ten segments of 100 um), and resistor values are now
checked with the header of a signoff run.

Inner margin with the drawn bias
--------------------------------

With every leaf drawn, the inner-loop margin at ff with high passives, -10 C
and 1.98 V (G = 2, IN 0.6 V, 100 uA drawn, 100 pF) fell from 21.2 to 18.4
degrees, against the gating 20. The operating point did not move (VBP, VBPC,
VBNC and VBN within 0.2 mV of the schematic bias). Runs of the extracted bias
with its capacitors removed net by net gave the cause: with none on VBNC the
margin is 21.3 degrees. VBNC drives the gates of the cascodes M5 and M6 from
the small dense diode XMN2, so its capacitance decides how firmly the cascode
gates are held at the 65 MHz inner crossing.
The firmer they are held, the more the current buffer passes there, and the
inner crossing rises. An ideal capacitor on VBNC in the inner testbench gave
18.9 degrees with 50 fF, 14.9 with 150 fF and -4.6 with 3 pF.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Inner margin (degrees)
     - Other effect
   * - 1. Bias resistors shortened for the width models (section Resistor
       models of the drawn widths), on the supposition that the drawn bias
       ran at other currents
     - 18.3
     - none on the margin; the supposition was wrong and the lengths were
       restored
   * - 2. A resistor in series with the cascode gates inside the core (ideal
       element, 10, 30 and 100 kOhm), to make the gates' impedance the
       design's own and not the wiring's
     - 20.6, 23.1 and 25.7 with 50 fF on the bias side; with 500 fF there,
       10.5, 20.8 and 25.7
     - outer phase margin at ss_rclow_110_1v62, 500 pF, G = 1 and IN 0.2 V
       fell from 50.4 to 45.7 degrees (30 kOhm) and 37.9 (100 kOhm), against
       the specification's 50, so it was not taken
   * - 3. The bias redrawn so that VBNC is short: the diode row next to the
       PMOS, XMN2 and XMD4 at its trunk end, XMP4 at the trunk end of its row
       and the VBNC trunk nearest the rows (50 to 31 fF)
     - 19.7 with the shortened resistors, 19.8 with the designed ones
     - taken

The margin that VBNC's softness lends the inner loop is taken from the outer
loop at the top of the window, which has no degree to spare with IN at 0.2 V.
A firmly held VBNC with the inner loop retuned for it would make the margin
independent of the wiring, and is the way to close the row. It moves both
loops and was not attempted here. The row inner_margin_high_supply is listed
as pending, and the other inner rows are met (21.7 degrees
at worst at the five corners, ring 2.87 per cycle).

Cycle after a small disturbance at G = 1
----------------------------------------

A push of 15 pC into OUT (300 uA for 50 ns), or a fall of IN by 40 mV in
10 ns, at G = 1 and 500 pF with IN at 0.2 V left the loop in a cycle near
5 MHz with OUT 56 mV peak to peak at ss_rclow_110_1v62 (rest bench on
926d74f). tt, ss and ff with low passives at -10 C and 1.62 V did the same
at IN 0.2 and 0.4 V (48 to 64 mV), and at ss_rclow_110_1v62 the cycle followed 23 of 40
mismatch runs (the runs of ``make rest-mismatch`` on the design of
926d74f). The small-signal margins
there are met, and neither the 400 mV steps, which span 0.2 to 0.6 V, nor the
rising 40 mV steps started it. Every failing case had low passives, which put
the outer loop at the top of its window, and G = 1 or 1.25.

The inner nodes show the cause. The push lifts OUT by about 10 mV, and the
loop answers at full swing: N1 rises, N2 falls to about 0.05 V, M11 turns off,
NG rises towards VDD and M13 cuts off, so OUT is pulled down by M14 alone. N2
must then climb back through the threshold of M11 before M13 conducts again,
and the recovery through the class-AB crossover overshoots into the opposite
swing. In the cycle N2 swings from 0.1 to 0.85 V, NG from 0.6 to 1.25 V, NA up
to the supply, and the supply current from 0.36 to 1.10 mA.

Ideal levers were tried first on scratch copies of the rest bench at
ss_rclow_110_1v62 with IN at 0.2 V and the 15 pC push:

.. list-table::
   :header-rows: 1

   * - Lever (ideal)
     - OUT peak to peak (mV)
   * - None
     - 56.0
   * - Clamp of N2 at 0.45, 0.55 or 0.62 V (10 mS), N2 at rest 0.68 V
     - 0
   * - Sink of 2, 4 or 8 uA from NG, a floor under M12 and M13
     - 51.6, 47.6, 0
   * - Clamp of NA 20 mV below VDD
     - 83.8
   * - Clamp of N1 at 0.8 V, 50 mV above its rest
     - 0

The clamp of N1 also caps the pull-down of M14 and with it every falling slew,
and the sink on NG takes its current out of M11 and so out of gm3, which the
outer margin at the top of the window needs. The clamp of N2 acts at the
cause, and its level was mapped over the failing cases (ss_rclow_110_1v62, and
tt, ss and ff with low passives, -10 C and 1.62 V, at IN 0.2 and 0.4 V). A
hard clamp from 0.15 to 0.35 V below N2's rest cured every case, and a soft
one of 0.3 mS from 0.3 V below cured the three that were tried, with peaks of
43 to 63 uA. A fixed level did not: at 0.25 V the cases at ss with low
passives and -10 C, where N2 rests at 0.72 and 0.74 V, kept 38.6 and 40.6 mV.
The clamp therefore has to follow the gate voltage of M11.

The transistor attempts, on the same cases and on ss_cold and ff_hot:

1. An lvt NMOS from VDD with its gate on VBN, which lies within 65 mV of N2's
   rest at every locked corner. At 4/0.15 it cured ss_rclow_110_1v62 and ff
   with low passives, but ss and tt with low passives at -10 C kept 52 to
   63 mV, because the lvt threshold at -10 C put the clamp near 0.2 V.
2. An NMOS follower from VDD whose gate sits on a stack of two diodes, one of
   M11's length at a low density under one of the follower's type, fed from
   VBP. It cured every case, but with the follower's replica at 0.5/0.15 the
   narrow finger read a higher threshold than the wider follower, which then
   passed 1 to 19 uA at rest. M9 must sink that current, so the quiescent
   currents of M14 and M15, which follow M9's, moved with it.
3. The same stack with the follower and its replica from one unit finger
   (1/0.5, lvt or not) and the M11-length diode at 8/0.5 to 16/0.5. One to
   four fingers of the follower cured every case and passed 0.02 to 0.86 uA
   at rest, the most with three fingers and an 8/0.5 diode at ff_hot. With two fingers the inner margin at ff with high passives, -10 C
   and 1.98 V read 19.5 degrees and with one 19.6 (19.8 before), from the
   capacitance that the follower and its buses add to N2, so one finger was
   taken.

The clamp is XMC in the second stage, one 1/0.5 lvt finger from VDD into N2.
Its gate VC sits on XMRC (the same finger) over XMR (12/0.5, M11's length at
about a tenth of its density), fed with 1.1 to 1.8 uA by XMRP from VBP, so XMC
starts to conduct about 0.1 V below N2's rest (0.09 to 0.17 V at the locked
corners). It passes 0.05 to 0.2 uA at rest and 31 to 76 uA at its peak after
the push, and N2 now falls no lower than 0.14 to 0.20 V. XMCH holds VC low
while HOLD keeps N2 low, since XMC would otherwise fight XMH. With EN low, VBP
sits at VDD and XMRP is off.

After the push at ss_rclow_110_1v62 N2 now falls to 0.20 V, NG still rises to
1.24 V for about 50 ns, and OUT rings near 5 MHz and is back within 0.6 mV
0.54 us after the push. The rest rows read 0 mV at the five corners (CI of
7996f0a), 0.0001 mV at worst over the 24 crossings at G = 1 and 1.25 with 220
and 500 pF (``make crossings`` on 7996f0a), and 0 mV on all 40 mismatch runs
at ss_rclow_110_1v62 (``make rest-mismatch`` on 7996f0a). The clamp costs
0.2 degrees of inner margin at the 1.98 V crossings, which were already under
the project's 20 (19.6 degrees at ff_rchigh_m10_1v62 in the CI of 7996f0a
against 19.8 before, and 19.1 against 19.3 at ss with high passives, -10 C and
1.98 V), and its reference adds about 1.4 uA to the supply current, which
reads 480 uA at tt. The phase margin at the top of the window with IN at
0.2 V reads 50.6 degrees, as before.

The ringing row's bench steps IN up only, from 0.40 to 0.44 V, and no row
judges how long a falling 40 mV step rings. At G = 1 a falling step drives N2
towards VSS as the push does, so its undershoot has the cause above, and the
rest_step row judges only that OUT is back at rest 5 us after it. The
datasheet row and the compensation note had named a 40 mV step without its
edge; they now say that it rises from 0.40 to 0.44 V.

