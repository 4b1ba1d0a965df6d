Compensation
============

RIBA uses dual-active-capacitance reversed nested Miller compensation (DACRNM
paper, Section II). Cm1 runs from OUT to NB, the source of the cascode M6, so
M6 is the current buffer gmb. The gma path M15 drives NA, which is loaded by
Ra, and Cm2 couples NA to N2, so that at high frequency N2 sees gm2 + gma into
Ra || R2 (equation 2). Both capacitors are arrays of six cap_mim_m3_1 units
of 28.6 um, 9.9 pF each, with their bottom plates on OUT and NA.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Set by
   * - Cm1
     - 9.9 pF
     - unity-gain frequency at ff_rchigh_m10_1v62 against the outer margin at
       ss_rclow_110_1v62
   * - Cm2
     - 9.9 pF
     - Cm2-Ra zero near 2.5 MHz, below every inner crossing
   * - Ra (XRA)
     - 3.3 kOhm, res_high_po 1.41/13
     - the pole of NA and N2, which sets the inner margin at 100 pF
   * - gma (M15, 5.4/0.25 at about 38 uA)
     - twice the current of the 6.3 kOhm Ra
     - A_ac near 4, as with the larger Ra
   * - gmb (M6, 150/0.5 at 85 uA)
     - 2.2 mS, about 10 gm1
     - cascode current, which the offset and supply budgets fix
   * - Output quiescent current (M14)
     - 90 uA at tt
     - width ratio of M14 to M9 (3.75)
   * - M11
     - 8/0.5
     - gm3 at the same current, outer margin at the top of the window with IN
       at 0.2 V against the inner margin at 100 pF with 100 uA drawn
   * - M9, M14, M15
     - l = 0.25
     - less gate capacitance on N1, which gives margin back to both loops

The small-signal values at tt, each relation of the paper evaluated from them,
and the measured poles and zeros of both loops at 100 and 500 pF are in the
pole and zero map (``make pole-zero``).

Departures from the paper
-------------------------

Equations 8 and 9 assume one load, Cm1 and Cm2 far above the node
capacitances, and no poles at NB, NA and N2. None of that holds over a 5:1
load range, so the map gives the final sizes.

Equation 3 reads about 1.5 times the measured crossing. The outer loop
crosses within a few percent of gm1/(2 pi Cm1), because half of the first
stage's current passes the slow load mirror. The mirror's pole-zero doublet
lies near the crossing and also costs about 10 degrees of margin at ff_hot.
Each mirror device is large (1024 um2) because it is the largest offset term.

Cm2 is 25 times the value of equation 9. With Cm2 near the Butterworth value,
the Cm2-Ra zero moves above the inner crossing at 500 pF, N2 integrates below
it, and the inner loop at 500 pF keeps only a few degrees. The closed-loop
response then peaks by about 8 dB at 12 MHz (design failures, section
Large-step limit cycle at 100 and 220 pF).

Ra is a resistor, not the diode of the paper's circuit (DACRNM paper, Section
III). A diode on NA turns off whenever Cm2 pulls NA up, and the ac-boosting
gain then rises during large swings, which kept the amplifier in a limit cycle
after large steps at 100 and 220 pF.

Window over the ranges
----------------------

The outer loop crosses near gm1/(2 pi Cm1), so its crossing moves with the
bias current against the MIM capacitance. The beta multiplier runs in weak
inversion (K = 16), which makes its current n UT ln(16)/R and gm1 of the
weak-inversion pair close to a fixed multiple of 1/R. What remains of the
spread is mostly the resistors against the capacitors, about 1.8 from ff with
high passives at -10 C (2.57 MHz at 500 pF) to ss with low passives at 110 C
(4.57 to 4.66 MHz). The top of that window sets the phase margin, and M11 is
wide for gm3 at the same current, which bought about 6 degrees there at the
cost of inner margin at 100 pF. The attempts are in the design failures
(section Window over the ranges).

Inner Miller loop
-----------------

The inner loop runs from OUT through Cm1, NB, M6 and N1, then through M9, M15
and the output stage and through M14 back to OUT. Its crossing falls with the
load, from about 40 MHz at 100 pF to about 13 MHz at 500 pF at tt. At 500 pF
the crossing must stay about three times above the outer crossing at the fast
corners, and at 100 pF it lies just above the current buffer's corner gmb/Cm1
(36 MHz), where the buffer stops buffering and the loop loses about 45 degrees.
Above the Cm2-Ra zero Cm2 ties NA and N2 together, so the margin left at
100 pF is set by the pole of Ra with the capacitance of the two nodes, and
the loop gain follows the current of M13. Ra at half its earlier value with
twice the gma current raises that pole at the same A_ac.

The inner-loop testbench (``bench/inner.sp``) cuts the Cm1 branch at the
core's OUT port, so that it also runs on the extracted blocks. Its margin
gates at 20 degrees at G = 1 with IN 0.4 V, at G = 2 with IN 0.6 V, and there
with 100 uA drawn from OUT, at 100, 220 and 500 pF, and 45 degrees stays as a
stretch row. The ring after a 100 uA load step is judged on N2 (damping
bench), and the large-signal rows gate too: 400 mV steps at G = 1 and 2 and
100 uA load steps at 100, 220 and 500 pF, and rising 40 mV steps (IN 0.40 to
0.44 V) at every gain code and load, each with a 0.5 ns maximum step.

The margins reached are given in the README. The attempts, and what each
cost, are in the design failures (sections Inner-loop margin and Inner loop
at light load).

Lead capacitor
--------------

A 4 pF lead capacitor in riba_divider (three MIM units) cancels the pole that
the tap resistance (up to 10 kOhm at G = 2) makes with the input-pair gate on
FB. At G = 1 the switch S0 shorts it.

Model parameters
----------------

The real-number model (``model/riba.sv``) takes its poles, zeros, gain and
slew from runs of the blocks at the corner in question, made by the model
testbench of the sign-off configuration (``scripts/model_bench.py``). A DC
operating point of the whole amplifier at G = 1 and IN 0.4 V sets the node
voltages, and each block is then run in AC with its other ports held at
those voltages by sources that also read the port currents.

.. list-table::
   :header-rows: 1

   * - Value
     - Block run
   * - gm1, fold pole
     - riba_core with riba_bias, differential input to the current into N1,
       at 1 kHz, and the frequency where that current lags by 45 degrees
       (8.05 MHz at tt, the fold nodes with the load mirror)
   * - R1
     - riba_core, conductance at N1 at 1 kHz
   * - Cm1, gmb
     - riba_core, current into N1 for a voltage at OUT, which passes Cm1 and
       the current buffer; Cm1 at 100 kHz, gmb from the buffer's corner
       times Cm1
   * - Cm2, Ra
     - riba_core, impedance at N2 (Cm2 in series with Ra), at 100 kHz and
       10 MHz
   * - gma
     - riba_core, current into N2 for a voltage at N1, divided by the share
       of the M15 current that Cm2 passes
   * - gm2, R2
     - riba_stage2 with riba_bias, currents at N2
   * - gm3, gmf, output conductance
     - riba_output, currents at OUT for voltages at N2, N1 and OUT
   * - C1
     - the three blocks, capacitance at N1 at 1 MHz
   * - Slew currents
     - riba_core, current into N1 with 0.3 V across the input pair
   * - C_FB
     - riba_core, capacitance at INN at 1 MHz, plus the divider's own at FB
   * - Unit resistance, lead capacitor, switch
     - riba_divider with FB held: the string's current at the operating
       point, the current into FB for a voltage at OUT (the lead capacitor),
       and the conductance at FB with S3 on and OUT at twice FB, less the
       tap's 7.5 units
   * - Release delays
     - riba_bias loaded by riba_core and riba_stage2, in a transient with
       EN rising and with a 1 us supply ramp, from EN at half the supply or
       the supply at 1.55 V until HOLD falls through half the supply

The model then uses the one-pole crossing gm1/Cm1, the dominant pole that it
and the DC gain give, the fold pole, z1 and z2 of equations 5 and 6, and the
pair of equation 7 at the load in question (``scripts/model_parameters.py``).
The slew rates are the slew currents over Cm1, and the input pair's current
follows tanh of its overdrive between them, which the block's DC sweep of
the pair matches within 4% at tt. The divider's lead sets a zero and a pole
in the feedback at each gain code from the unit resistance, the switch, the
lead capacitor and C_FB. The fold pole and the lead were added when the
model's settling at G = 2 read 7 to 20% faster than the transistors': with
them the model's loop gain lies within 1 dB and 2 degrees of the transistors'
up to 5 MHz at tt and both loads, at G = 1, 1.25 and 2 (design failures,
section Model settling). The buffer's corner is lower than
gmb/Cm1 of the operating point because the capacitance at NB adds to Cm1
there.
