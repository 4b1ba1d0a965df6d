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
     - unity-gain frequency at ss_cold against the outer margin at ff_hot
   * - Cm2
     - 9.9 pF
     - Cm2-Ra zero near 2.5 MHz, below every inner crossing
   * - Ra (XRA)
     - 6.3 kOhm, res_high_po 1.41/26
     - A_ac near 4.3, inner margin at 100 pF against outer margin at 500 pF
   * - gmb (M6, 150/0.5 at 90 uA)
     - 2.3 mS, about 10 gm1
     - cascode current, which the offset and supply budgets fix
   * - Output quiescent current (M14)
     - 90 uA at tt
     - width ratio of M14 to M9 (3.75)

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

Inner Miller loop
-----------------

The inner loop runs from OUT through Cm1, NB, M6 and N1, then through M9, M15
and the output stage and through M14 back to OUT. Its crossing falls with the
load, from about 40 MHz at 100 pF to about 13 MHz at 500 pF at tt. At 500 pF
the crossing must stay about three times above the outer crossing at the fast
corners, and at 100 pF it lies just above the current buffer's corner gmb/Cm1
(36 MHz), where the buffer stops buffering and the loop loses about 45 degrees.
The inner-loop testbench (``bench/inner.sp``) cuts the Cm1 branch at the
core's OUT port, so that it also runs on the extracted core. Its margin is a
stretch row of 45 degrees that guides the design, and the large-signal rows
gate: 400 mV steps and 100 uA load steps at 100, 220 and 500 pF, and 40 mV
steps at every gain code and load, each with a 0.5 ns maximum step.

The margins reached are given in the README. The attempts to widen the window,
and what each cost, are in the design failures (section Inner-loop margin).

Lead capacitor
--------------

A 4 pF lead capacitor in riba_divider (three MIM units) cancels the pole that
the tap resistance (up to 10 kOhm at G = 2) makes with the input-pair gate on
FB. At G = 1 the switch S0 shorts it.
