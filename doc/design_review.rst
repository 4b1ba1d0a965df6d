Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below was shown by a worked case. The
fix is what the design now does, and the last column names the row or run that
covers it. Findings S1 and S2 came from a second reading of the plan and the
specification. Findings V1 to V8 and W1 to W7 came from the review of the first
cut and of the revised plan, which measured the first cut and tried each lever
with ideal elements. Findings X1 to X6 and Y1 to Y5 came from the
review of the window over the specification's ranges, and findings Z1 to Z4
and Q1 to Q5 from the review of the inner loop at light load, and U1 and U2
from runs of the landed design. Rows named
``spec:NAME`` are rows of ``signoff/riba.toml`` and its locked limits.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 147 kOhm string puts the tap resistance (23 to 37 kOhm) against
       0.6 to 0.7 pF on FB, a pole at 6 to 11 MHz inside the loop at gains
       above 1, where no locked row runs the loop.
     - blocking
     - The string is 30 units of 5.73/18.3 res_high_po (33.3 kOhm at tt, 39.6 kOhm
       at ss with high resistors and 110 C) and the switches are NMOS only,
       0.9 kOhm at ss_cold. The input-pair gate still made a 3 to 10 MHz pole
       at G = 1.25 to 2, so a fixed 4 pF lead capacitor from OUT to FB is
       fitted. S0 shorts it at G = 1.
     - spec:phase_margin_codes, spec:ringing, spec:settling
   * - R2
     - gm1 of 0.3 mS needs gm/Id of 20, which the planned pair does not reach,
       so the weights of the fold sinks and the mirror grow and a 30-sample
       sigma can read above 1.5 mV.
     - serious
     - The pair is 300/3 (900 um2 each) in weak inversion. The sinks are
       300/8 and the mirror 128/8 at about 6 uA per square, with weights taken
       from the simulated gm.
     - spec:offset_sigma
   * - R3
     - A pfet_01v8 load mirror needs 1.3 to 1.5 V of VSG and leaves M5 and M3
       in triode at ss_cold.
     - blocking
     - The load mirror and its cascodes are pfet_01v8_lvt.
     - spec:function, spec:dc_gain_range
   * - R4
     - Start-up timed from 90% of a 1 ms ramp demands full accuracy 130 mV
       below the specified supply.
     - blocking
     - The figure counts from the end of the ramp and is 0 when the output is
       already settled.
     - spec:startup
   * - R5
     - With EN low nothing holds N2, M13 can drive the shared line, and a
       stale N2 turns M13 on before the bias runs.
     - serious
     - riba_stage2 pulls N2 to VSS, riba_output pulls N1 to VSS and the M12
       gate to VDD, and riba_bias holds its outputs at the rails.
     - spec:enable_off_current, spec:enable_off_output, spec:enable_on_time
   * - R6
     - With gmb near gm1 the zero of equation 5 lifts the crossing into the
       parasitic poles, worst at 100 pF.
     - serious
     - M5 and M6 carry about 90 uA in weak inversion, so gmb is about 9 gm1.
       The inner loop keeps only about 20 degrees at ss_cold and 100 pF, a
       stretch row. The limit cycle that a large step into 100 pF started
       came from the diode on NA and was closed by the linear Ra (V1).
     - spec:phase_margin, spec:ringing, spec:settling_light,
       spec:load_settling, spec:inner_margin (stretch)
   * - R7
     - At ff_hot N1 sits near 0.51 V and M6 and M4 lose their headroom.
     - serious
     - M9 runs at 3 uA per square, so N1 sits near 0.7 V. The fold nodes sit
       near 0.22 V, so the pair keeps its headroom at IN = 0.25 V and ff_hot.
     - spec:dc_gain, spec:dc_gain_range
   * - R8
     - Output slew is set by the class-AB source floor, so slewing alone takes
       0.85 us.
     - minor
     - M13 is five times M12 and its gate is pulled down by M11 during a step,
       so the source current is not limited by the quiescent current. A
       ratio of ten let a falling step start a limit cycle at ss_cold.
     - spec:settling
   * - R9
     - Equations 8 and 9 assume Cm2 far above C1 and leave out the poles of NB,
       NA and N2, so their GBW is not reliable.
     - minor
     - Equations 8 and 9 give the first cut and the loop bench sets the final
       sizes. The departure is noted in the compensation note.
     - spec:unity_gain_freq, spec:phase_margin
   * - R10
     - The PMOS halves of transmission gates at FB never conduct with FB at
       0.2 to 0.6 V and only add capacitance.
     - minor
     - NMOS switches only.
     - spec:phase_margin_codes
   * - S1
     - The loop probe between OUT and the divider leaves the inner Cm1 loop
       closed, so the phase-margin row can pass while that loop oscillates
       at 100 pF. It held: the first cut read 72 degrees and oscillated at
       12 MHz.
     - blocking
     - The compensation was redesigned (see the design failures). A
       closed-loop transient row was added, a rising 40 mV input step (IN
       0.40 to 0.44 V) at every gain code into 100, 220 and 500 pF, which
       must settle within 5% of the step in 2 us.
     - spec:ringing, spec:settling_light
   * - S2
     - The start-up figure compares OUT with its own final value, so a part
       that never starts reads 0 us. It held for the plan's bench.
     - serious
     - The start-up bench times OUT against 0.8 V itself, and a second figure
       requires OUT to end within 0.5% of 0.8 V after each ramp.
     - spec:startup, spec:startup_level
   * - V1
     - A 400 mV step at G = 2 into 100 pF, or a 100 uA load step at ss_cold,
       left a limit cycle at 40 to 46 MHz at every corner but ff_hot.
     - blocking
     - The cause was the diode load M17 on NA. Cm2 pulls NA up during a fast
       N2 swing, the diode turns off and the ac-boosting gain jumps. Ra is now
       a res_high_po resistor (6.3 kOhm), which stays linear in both
       directions, and Cm2 stays at 9.9 pF. See the design failures.
     - spec:settling, spec:settling_light, spec:load_settling,
       spec:load_tail, spec:ringing
   * - V2
     - The phase margin at G = 1 and 500 pF falls under 50 degrees where the
       unity-gain frequency is highest, at fast and hot crossings with low
       passives.
     - serious
     - The crossings run over the whole grid of the ranges. The remaining
       misses are kept as rows or listed (see the crossings page).
     - spec:phase_margin, spec:phase_margin_low_supply, make crossings
   * - V3
     - M8A, M8B and M14 ran out of saturation at ff_hot and at hot crossings.
     - serious
     - M8A/M8B are twice as wide, M9, M14 and M15 run at a lower current
       density so that N1 sits lower, and VBPC comes from a low-density lvt
       diode with a res_high_po drop. Two devices stay short of the 50 mV
       rule at one crossing each (operating points page).
     - make operating-points
   * - V4
     - Equation 3 reads 55% high; the unity-gain frequency follows
       gm1/(2 pi Cm1).
     - serious
     - The pole and zero map sets each relation beside the measured root.
     - make pole-zero
   * - V5
     - Divider units of 3.3 um cannot be drawn by the kit's generator.
     - minor
     - Units are 5.73/18.3 um.
     - spec:gain_error_g2
   * - V6
     - After a 1 us supply ramp OUT overshot to 1.16 V.
     - minor
     - Cm2 coupled the ramp into N2 through Ra. The second stage is held low
       by HOLD from the bias until about half a microsecond after VBN has
       risen.
     - spec:startup_peak
   * - V7
     - When EN rises, OUT overshot far above 0.8 V and could stay in the V1
       cycle.
     - serious
     - The same hold, and VBN and VBPC branches fast enough that the first
       stage is biased when the hold releases.
     - spec:enable_peak, spec:enable_on_time
   * - V8
     - A 20 ns transient step hides the 30 to 47 MHz cycle.
     - blocking
     - Every transient that judges settling or stability steps at 0.5 ns or
       less; the 1 ms ramp runs on a breakpoint train from shortly before its
       end, and the testbench fails if a step is longer.
     - ring, settle, load, enable and startup testbenches
   * - W1
     - Every lever that damps the inner loop at 100 pF costs phase margin at
       500 pF and the fast corners.
     - blocking
     - The 500 pF margin was tracked as a cost of every attempt (design
       failures). The inner-loop margin stays under 45 degrees.
     - spec:phase_margin, spec:inner_margin (stretch)
   * - W2
     - The sink and mirror offset weights are about 4 and 1.6, not 0.9 and
       0.55.
     - blocking
     - The sink and mirror areas are kept (2400 and 1024 um2); a faster,
       smaller mirror was tried and read 1.71 mV.
     - spec:offset_sigma
   * - W3
     - An inner-loop probe at N1 leaves M15 closed and reads high.
     - serious
     - The inner testbench cuts the Cm1 branch at the core's OUT port, so it
       also runs on the extracted core.
     - spec:inner_margin (stretch)
   * - W4
     - The two-pole picture leaves out about 17 degrees of lag, and the MIM
       bottom plates load NA.
     - serious
     - The pole and zero map is measured. The schematic carried the bottom
       plates as wire loads until the core was drawn; the extraction now
       carries them.
     - make pole-zero, riba_core extraction
   * - W5
     - M13's current grows during a large step and the inner loop loses
       damping.
     - serious
     - The step and load-step rows gate at every corner and load.
     - spec:settling_light, spec:load_settling
   * - W6
     - The supply table undercounted M11/M12, and the UGF spread is about 1.8.
     - minor
     - The supply current is measured (about 480 uA at tt with the faster
       bias branches).
     - spec:supply_current
   * - W7
     - A gain-boosted M6 alone makes 100 pF worse; Cm2 near the Butterworth
       value with half the ac-boosting gain cured the cycle with ideal
       elements.
     - blocking
     - Built from devices, that combination settled but left the inner loop
       at 500 pF with 3 to 6 degrees and an 8.4 dB closed-loop peak at
       12 MHz. The linear Ra with the first cut's Cm2 was taken instead.
     - spec:settling_light, spec:phase_margin
   * - X1
     - Over the 24 crossings the unity-gain frequency at 500 pF read 2.30 MHz
       at ff with high passives, -10 C and 1.62 V, and the phase margin
       45.8 degrees at ss with low passives, 110 C and 1.62 V. Neither
       crossing was a locked corner.
     - blocking
     - Both crossings are now locked corners. The beta multiplier runs in
       weak inversion, so the spread fell from 2.22 to 1.81, and a wider M11
       and a shorter NA buy the margin at the top. The two ends read
       2.57 MHz and 52.4 degrees. The design targets of 2.6 MHz, and of
       52 degrees with IN at 0.2 V (50.3), are missed and pending.
     - spec:unity_gain_freq, spec:phase_margin, make crossings
   * - X2
     - The systematic offset moves with the supply, to -0.96 mV at ff with
       high passives, 110 C and 1.98 V, where the function error read 0.521%.
     - serious
     - The cause is the voltage between NM and N1. The cascodes' DIBL moves
       FA against NB, which the fold sinks at the knee of their curve turn
       into current, and the mirror cascodes do the same to PA and PB. The
       function error now reads 0.435% there and the offset -0.78 mV. A
       fixed drain voltage for M5 needs a new bias line and stays pending.
     - spec:function (riba_crossings), make crossings
   * - X3
     - The rising edge of the 400 mV step had a notch near 0.9 V at tt and
       ff_hot.
     - minor
     - N2 slewed at M10's current into Cm2 while N1 sat at its lower limit.
       The wider M11 needs a smaller N2 swing, and the step is now monotonic
       at tt and ff_hot, with a 1.5 mV plateau at ss_rclow_110_1v62.
     - settle testbench waveform, design failures
   * - X4
     - The model settled 7 to 19% faster than the transistors at G = 2 and
       slower at G = 1, because it left out the first stage's fold pole (8 MHz
       at tt, 23 degrees at the crossing), the divider's lead in the
       feedback and the pair's current at the step's real overdrive.
     - serious
     - The model takes the fold pole from the first stage's run, the lead
       from a run of the divider with FB held and the pair's tanh between
       the slew currents. Its loop gain lies within 1 dB and 2 degrees of
       the transistors' up to 5 MHz, and its settling at G = 2 within
       7% at every compared point. Five of the twelve G = 1.25 points still
       miss (-24 to -10%) and are pending.
     - make model-sweep (the model settling sweep, Against the transistors)
   * - X5
     - The model's OUT was valid as soon as EN rose and could leave the
       supply, while the transistors hold OUT low for 1.4 to 3.8 us and stay
       within the supply.
     - minor
     - The model takes a supply input, holds OUT and its dominant state
       between 0 V and the supply, and keeps OUT at 0 V for the release
       delay from EN or from the supply ramp, which a run of the bias
       loaded by the core and the second stage measures at the same corner.
     - the model's self-checking testbench, with two planted model bugs
   * - X6
     - R6 still called the 100 pF limit cycle open, and the crossings, the
       operating-points page and the pending list cited runs older than the
       design.
     - minor
     - R6 is updated, and the pages and the pending list are rerun on the
       widened window and name their runs.
     - make crossings, make operating-points, signoff/pending
   * - Y1
     - A weak-inversion bias alone leaves a spread near 1.9, and the top of
       the window still needs about 6 degrees.
     - serious
     - Both levers were taken. The bias alone left the top at 44.7 degrees,
       and M11 at 9/0.5 with Ra moved bought 6.3 degrees at equal unity-gain
       frequency.
     - spec:phase_margin at ss_rclow_110_1v62, riba_crossings
   * - Y2
     - The bias draws about 47 uA, not 25, so only about 10 uA is free under
       490 uA at tt.
     - serious
     - The window's fix adds no current. The wider tail takes its share from
       the cascode branches, and the supply current at tt is 481 uA.
     - spec:supply_current
   * - Y3
     - Known misses sat at crossings that CI never ran.
     - serious
     - signoff/riba_crossings.toml runs the unity-gain frequency, phase
       margin and function rows at ss with low passives at 1.98 V at both
       temperatures, and at ff with high passives at 110 C and 1.98 V.
     - riba_crossings in CI
   * - Y4
     - The divider's locked row could not see the placement, and a
       capacitance-only extraction left out the links.
     - serious
     - The 30 units are interleaved so that each group between used taps is
       centred on the row, judged by reading the order in the script. The
       sections at taps 20 and 24 share their centroid exactly, and those at
       tap 15, of odd counts, lie a fifteenth of a unit pitch apart.
       Neighbour links are equal straps, and the five jumps run on tracks of
       metal 3 and 4 sized so that each link reads within 0.12 ohm of a
       neighbour strap on the same side of the row (3.3 and 5.7 ohm with the
       unit heads' contacts), so every unit carries the same link resistance.
       The divider is extracted with resistance in its own
       configuration. The whole-circuit configuration extracts it with
       capacitance only, because resistance doubled the time of every run
       and took CI over its budget, and this stays pending.
     - spec:gain_error_divider with parasitics rc
   * - Y5
     - The offset table's weights did not give its own entries, and the
       minimum areas gave 1.21 mV against 1.1 mV.
     - minor
     - No first-stage device's area changed. The offset sigma reads 0.67 to
       0.81 mV over the five corners with the extracted core.
     - spec:offset_sigma
   * - Z1
     - The inner margin at 100 pF read 12.8 degrees at ss_cold and 11.4 at
       ff with high passives, -10 C and 1.98 V, and a 100 uA load step rang
       on N2 at about 45 MHz, inside the 1% band, where no row saw it.
     - serious
     - Ra at half (1.41/13) with M15 at twice its current keeps A_ac and
       doubles the NA and N2 pole, and M9, M14 and M15 at l = 0.25 take gate
       capacitance off N1. The inner margin reads 22.9 degrees or more at the
       locked corners and 21.2 at the 1.98 V crossing, and the ring falls by
       3.0 or more per cycle (signoff run of 02c3bd3), with 20.5 degrees at
       the worst of the 24 crossings. The 25-degree design target is missed
       and pending.
     - spec:inner_margin_g1, inner_margin_g2, inner_margin_drawn,
       inner_margin_high_supply, ring_damping, ring_damping_high_supply
   * - Z2
     - The window's fix (M11 from 3.5 to 9 um) cut the inner margin from 20
       to 12.8 degrees, and only a stretch row counted it.
     - serious
     - The inner margin gates at 20 degrees, so every outer-loop lever now
       pays for its cost there. M11 is 8 um, traded against the outer margin
       with IN at 0.2 V (design failures, section Inner loop at light load).
     - spec:inner_margin_g1 and the rows above
   * - Z3
     - More gmb or a damping network does not help at 100 pF.
     - serious
     - Neither was used. The levers taken are the capacitance off N1, NA and
       N2 and a lower Ra with gma raised.
     - design failures, section Inner loop at light load
   * - Z4
     - The offset sigma of CI is one draw of 30 samples, and another seed set
       read 32% higher at the same corner.
     - minor
     - ``make offset-sigma`` runs 200 samples at the worst corner with the
       drawn blocks extracted, and the datasheet gives that sigma beside
       CI's.
     - make offset-sigma, datasheet
   * - Q1
     - The inner bench ran only at G = 1 and IN 0.4 V, although the loop gain
       follows M13's current. At G = 2 and IN 0.6 V with 100 uA drawn the
       landed design kept 2.5 degrees at ss_cold.
     - serious
     - The inner rows run at G = 1 with IN 0.4 V, at G = 2 with IN 0.6 V, and
       at G = 2 with IN 0.6 V and 100 uA drawn from OUT, at 100, 220 and
       500 pF.
     - spec:inner_margin_g1, inner_margin_g2, inner_margin_drawn
   * - Q2
     - Cm2's bottom plate puts about 90 fF on NA that routing cannot remove,
       and short nets alone reach only 18 to 20 degrees.
     - serious
     - The named levers were measured together and taken (Z1). The gma
       current comes from the bias: the VBN reference is 10 uA in place of
       20, the VBPC branch 5 uA in place of 10, and the fold sinks 100 uA in
       place of 105. The supply current at tt reads 479 uA.
     - spec:supply_current
   * - Q3
     - A ring that must fall 10 times within a fixed window asks for a
       damping near 0.05, and its meaning drifts with the ring's frequency.
     - minor
     - The ring is measured on N2 as the least ratio per cycle of its swings
       between successive peaks after a 100 uA sourcing step, 2.6 or more.
       The swing between peaks is used in place of the peak about the final
       level, because N2 settles to its final level over about 100 ns under
       the ring, which hid every peak after the first.
     - spec:ring_damping, ring_damping_high_supply; tests of the measurement
   * - Q4
     - The worst inner crossing (high passives, -10 C, 1.98 V) was in no
       locked corner and no CI configuration.
     - serious
     - Project rows run the inner bench and the ring at
       ff_rchigh_m10_1v62 with the supply at 1.98 V.
     - spec:inner_margin_high_supply, ring_damping_high_supply; make
       crossings
   * - Q5
     - The joins of N1 and N2 between the leaves entered no run.
     - serious
     - ``bench/joins.inc`` holds 10 fF on N1 and 8 fF on N2 from the
       floorplan in the layout notes, and every deck of the amplifier hangs
       them on N1 and N2.
     - every row of signoff/riba.toml; a test of the decks
   * - U1
     - 15 pC pushed into OUT at G = 1, 500 pF and IN 0.2 V left a 5 MHz
       cycle at ss_rclow_110_1v62.
     - serious
     - XMC clamps N2 0.1 V below its rest, so M13 never stays off.
     - spec:rest_charge, rest_step; make rest-mismatch
   * - U2
     - The ringing row steps IN up only; a falling 40 mV step at G = 1,
       whose undershoot shares U1's cause, has no ring limit.
     - minor
     - Datasheet row and compensation note say rising, IN 0.40 to 0.44 V.
     - spec:rest_step
