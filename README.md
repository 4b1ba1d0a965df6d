# RIBA

RIBA is a programmable-gain reference line driver for SKY130. It buffers a
0.2 to 0.6 V reference, fed through 1 kOhm, with a gain of 1, 1.25, 1.5 or 2
set by G[1:0], onto a shared line of 100 to 500 pF in parallel with 20 kOhm.
It runs from 1.62 to 1.98 V on 1.8 V devices, from -10 to 110 C junction. The
amplifier has three stages with dual-active-capacitance reversed nested Miller
compensation (DACRNM paper, Section II). The circuits are hand-written SPICE,
one block a file, simulated in ngspice on the kit's models. Every leaf (the
core with the first stage, Cm1, the gma path and Cm2, the second stage, the
output stage, the bias, the divider and the decoder) is drawn by a Magic
script, checked by DRC and LVS, and simulated after capacitance extraction.
The divider's own configuration extracts the resistance of its links too. The top cell, which
places and joins the leaves, is not drawn yet.

Ra on the gma path is a res_high_po resistor. HOLD keeps the second stage low
from the start of a supply ramp or of EN until about a microsecond after
the bias has risen, so that OUT comes up with the peak given in the datasheet,
section Supply, start-up and enable.

```
            +------------------------------ riba_amp -------------------------------+
 IN --1k--> | INP  riba_core*             N1   riba_stage2*  N2      riba_output*   |--+--> OUT
            | INN  PMOS folded cascode ----+---> M9 CS, clamp +----> M11 M12 M13    |  |   100-500 pF
            |      gmb = cascode M6        |   gma M15, Ra -- Cm2 (NA to N2)        |  |   || 20 kOhm
            |      Cm1 from OUT to NB      +--------------------------> M14 ff      |  |
            |  riba_bias*: beta multiplier, start-up -> VBP VBPC VBNC VBN, HOLD    |  |
            +-----------------------------------------------------------------------+  |
   FB <-- riba_divider*: 30 res_high_po units, switches at taps 30/24/20/15, 4 pF lead <-+
   G1 G0 EN --> riba_decode* --> S0..S3, ENB
```

The blocks marked * are drawn. Until the top cell is drawn, the joins of N1
and N2 between them are estimates in `bench/joins.inc`, which every deck of
the amplifier hangs on those two nets; `riba_amp` itself holds no ideal
element, since netgen refuses them.

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| VDD, VSS | supply | 1.62 to 1.98 V |
| IN | input | reference, 0.2 to 0.6 V |
| G1, G0 | input | gain code: 00 gives 1, 01 gives 1.25, 10 gives 1.5, 11 gives 2 |
| EN | input | high enables; low holds the bias off and leaves OUT on the divider alone |
| OUT | output | the line |

## Results

The datasheet (`doc/datasheet.rst`) gives every figure with its conditions,
its minimum, typical and maximum over the corners, its source and its run.
The five corners are tt, ss_cold (slow transistors with high resistors and
capacitors, 1.62 V, -10 C), ff_hot (fast with low, 1.98 V, 110 C), and the
two crossings of the ranges where the passives move against the transistors
and the loop's window has its ends: ss_rclow_110_1v62 (slow transistors, low
resistors and capacitors, 110 C, 1.62 V), where the unity-gain frequency is
highest and the phase margin least, and ff_rchigh_m10_1v62 (fast, high, -10 C,
1.62 V), where the unity-gain frequency is lowest. A second configuration,
`signoff/riba_crossings.toml`, holds the unity-gain frequency, phase-margin and
function rows at three more crossings with the high supply.

The table below holds the specification's rows, each the worst over the five
corners, from `.ci/run` on a clean clone of commit fb9af80 with an empty HOME
on 2026-12-26. It caught the three planted faults of `signoff/riba.toml` and
the one of the core, passed its 92 tests and took 18.6 minutes on 8 cores
(133.9 minutes of user CPU time).
Every testbench runs all six leaves extracted with their capacitance. Seven
configurations ended in SIGNOFF PASS. `signoff/riba.toml` ended in SIGNOFF
OPEN on one project row listed in `signoff/pending`, the inner-loop margin of
19.6 degrees at ff with high passives, -10 C and 1.98 V against 20.

| Figure | Limit | Worst | Corner | Status |
| --- | --- | --- | --- | --- |
| Input offset sigma, 30 samples | 1.5 mV max | 1.060 mV | ss_cold | met |
| Gain error 3 sigma, G = 1 to 2 | 0.4% max | 0.114% | ff_hot, G = 2 | met |
| Open-loop DC gain, 20 kOhm, IN 0.2 to 0.6 V | 85 dB min | 100.6 dB | ff_hot, IN 0.2 V | met |
| Unity-gain frequency, 500 pF, IN 0.2 to 0.6 V | 2.5 MHz min | 2.55 MHz | ff_rchigh_m10_1v62, IN 0.6 V | met |
| Phase margin, G = 1, 100 to 500 pF, IN 0.2 to 0.6 V | 50 deg min | 50.6 deg | ss_rclow_110_1v62, 500 pF, IN 0.2 V | met |
| 1% settling, 400 mV step, G = 2, 500 pF | 2 us max | 0.77 us | ff_rchigh_m10_1v62 | met |
| Supply current, G = 2, OUT 0.8 V | 500 uA max | 480 uA | tt | met |
| PSRR at 100 kHz (stretch) | 40 dB min | 49.9 dB | ss_rclow_110_1v62 | met |
| Model unity-gain frequency against the transistors | within 15% | -6.0% | ss_rclow_110_1v62 | met |

At ss_cold, 200 offset samples (`make offset-sigma` on fb9af80) give a sigma
of 0.973 mV, so the 30 samples' 1.060 mV is their spread. The inner Miller
loop keeps 21.6 degrees or more at the five corners, at G = 1 and 2 and with
100 uA drawn from OUT, against the project's 20, and 19.6 degrees at
ff_rchigh_m10_1v62 with 1.98 V, where the capacitance of the drawn bias on
VBNC took 1.4 degrees and the N2 clamp 0.2 (design failures, sections Inner
margin with the drawn bias and Cycle after a small disturbance at G = 1).
After a 100 uA load step at 100 pF the ring on N2 falls by 2.88 or more per
cycle, against 2.6. The 400 mV steps at G = 1 and 2, the load steps and the
rising 40 mV steps (IN 0.40 to 0.44 V), each simulated with a 0.5 ns maximum
step, settle at every corner and load. After 15 pC pushed into OUT, or a
40 mV fall of IN, at G = 1 and 500 pF with IN at 0.2 or 0.4 V, OUT is back at
rest within 5 us at every corner, where it read 0 mV peak to peak over the
rest bench's window, and on ten mismatch samples at ss_rclow_110_1v62
(`make rest-mismatch` on 7996f0a).
The N2 clamp of the second stage keeps M13 from staying off there. At the
crossings of `signoff/riba_crossings.toml` the same run reads 2.71 MHz at
least, 52.8 degrees at least and a function error of 0.329% at most. Over the
24 crossings of the ranges (`make crossings` on 7996f0a, see Crossings) every
specification row and the rest rows at G = 1 and 1.25 with 220 and 500 pF are
met, with 50.6 degrees and 2.55 MHz at the ends of the window, and the inner
margin with 100 uA drawn falls under the project's 20 degrees at three
crossings with 1.98 V (19.1 at worst). The model settles within 7.0% of the
transistors at G = 2 at every compared point, and misses 10% at five of the
twelve G = 1.25 points (`make model-sweep` on da695ef, section Model settling
sweep). The misses are listed in `signoff/pending` with their best figures,
with the trades recorded in the design failures.

## Layout

Each leaf has its own script in `layout/` that draws it from the kit's device
generators, with the procedures that they share in
`layout/include/common.tcl`. The core holds the input pair as a
common-centroid array with a dummy at each end of every row, the fold sinks
and the load mirror as common-centroid pairs of rows, the cascodes
interdigitated, Cm1 and Cm2 as arrays of six equal MIM units, Ra below the
sinks, and guard rings on every well and on the substrate. The output stage
draws M12 and M13 from one unit finger, interdigitated between two dummies,
and M9, M14 and M15 share one finger length and orientation. The second stage
draws the N2 clamp XMC and its replica XMRC from one unit finger. The bias
holds XMA among XMB1 to XMB4 in one common-centroid row and its PMOS mirrors
from one unit finger. The divider interleaves its 30 units so that the two
sections at each used tap share a centroid as nearly as the counts allow, with
equal straps between neighbours and metal-3 and metal-4 tracks for the five
jumps, sized so that every link reads within 0.12 ohm of a strap on its side.
The decoder is one row of gate pairs. Every port is labelled on metal 3 at the
top of its trunk. Each block has a configuration of its own
(`signoff/NAME.toml`) with DRC, LVS, extraction and its locked row with that
block extracted, and `signoff/riba.toml` runs every testbench with all six
extracted. The layout notes (`doc/layout.rst`) give the areas, the matching,
what the sensitive nets carry after extraction and the floorplan from which
`bench/joins.inc` takes its estimates of the joins of N1 and N2.

![Core layout](layout/riba_core.png)
![Second stage layout](layout/riba_stage2.png)
![Output stage layout](layout/riba_output.png)
![Bias layout](layout/riba_bias.png)
![Divider layout](layout/riba_divider.png)
![Decoder layout](layout/riba_decode.png)

## Model

`model/riba.sv` is a real-number SystemVerilog model of RIBA for lane
simulations. It runs under Icarus Verilog (`iverilog -g2012`) and Verilator
(`verilator --binary --timing`), which print the same results. The module
`riba` closes the loop around `riba_loop`, whose open-loop gain from the error
x = IN + OFFSET_V - beta(s) OUT to OUT is

    T(s) = A0 (1 + s/wz1)(1 + s/wz2) / ((1 + s/wp1)(1 + s/wf)(1 + 2 ZETA s/wn + s^2/wn^2))

with w = 2 pi f. The feedback carries the divider's lead capacitor against the
tap's source resistance R_t (the sections in parallel plus the switch) and the
input pair's gate on FB:

    beta(s) = beta0 (1 + s C_LEAD_F R_t / beta0) / (1 + s (C_LEAD_F + C_FB_F) R_t)

where beta0 is 1, 0.8, 2/3 or 1/2. The error passes through the input pair's
large-signal curve, K tanh(x/K), before the fold pole wf, where the knee K is
the slew rate over the gain-bandwidth, so the first stage slews at the
overdrive of the step rather than at a fixed limit. Each section is
discretised by the bilinear transform at a fixed step, which the model times
itself, so a user only connects the ports. OUT and the dominant state are
held between 0 V and the supply. With EN low, or the supply below VDD_ON_V,
OUT is 0 V and every state is cleared. After EN rises with the supply up, or
the supply reaches VDD_ON_V with EN high, OUT stays at 0 V for the bias's
release delay and then slews and settles, as the transistors do when HOLD
lets the second stage go.

| Port | Type | Function |
| --- | --- | --- |
| in | input real | IN in volts |
| vdd | input real | supply in volts |
| g | input logic [1:0] | gain code, g[1] as G1 and g[0] as G0 |
| en | input logic | high enables |
| out | output real | OUT in volts |

| Parameter | Unit | Meaning |
| --- | --- | --- |
| A0 | V/V | open-loop DC gain |
| FP1_HZ | Hz | dominant pole |
| FF_HZ | Hz | the first stage's fold pole |
| FN_HZ, ZETA | Hz, 1 | natural frequency and damping of the pair (two real poles when ZETA is above 1) |
| FZ1_HZ, FZ2_HZ | Hz | left-half-plane zeros |
| SLEW_UP_V_PER_US, SLEW_DOWN_V_PER_US | V/us | slew of OUT in each direction at full overdrive |
| OFFSET_V | V | input-referred offset |
| R_UNIT_OHM, R_SWITCH_OHM | Ohm | one divider unit and one gain switch |
| C_LEAD_F, C_FB_F | F | the lead capacitor, and FB's capacitance to ground with the input pair's gate |
| ENABLE_DELAY_US, SUPPLY_DELAY_US | us | release of OUT after EN rises, and after the supply reaches VDD_ON_V |
| VDD_ON_V | V | supply at which the model counts its release, 1.55 by default |
| STEP_PS | ps | update step, 500 by default |

The defaults of the parameters are defined once, at the top of the file, and
the testbenches take them too. Every parameter is set at compile time, with
`iverilog -P TOP.NAME=value` or `verilator -GNAME=value`, where TOP is the
testbench. `scripts/model_sim.py` compiles and runs one testbench under either
simulator and returns its printed figures.

| Testbench | What it does | Prints |
| --- | --- | --- |
| `riba_tb` | ramps the supply, steps IN, toggles EN at every gain code and drives IN beyond the supply at G = 2, and fails unless OUT is 0 V until each release delay and rises after it, within 0.5 mV of G (IN + OFFSET_V) or of the supply 10 us after each event, 0 V with EN low, and between 0 V and the supply | `worst_error_mv` |
| `ugf_tb` | drives `riba_loop` with small tones and bisects for the frequency where the magnitude of T is 1 | `ugf_hz` |
| `settle_tb` | steps OUT by 400 mV up and down at the gain code GAIN_CODE, with IN ramped over 10 ns, as the transistor settle testbench does | `settle_up_us`, `settle_down_us` |

The parameters come from runs of the blocks at each corner, never from the
whole loop's AC (compensation note, section Model parameters). The model
testbench of `signoff/riba.toml` (`scripts/model_bench.py`) makes those runs
on the extracted blocks: the first stage (with the fold pole where its
transconductance lags by 45 degrees, the slew currents at full overdrive and
the capacitance of INN), the second and output stages, the divider with FB
held (unit resistance, lead capacitor, FB's own capacitance and the switch at
G = 2) and the bias loaded by the core and the second stage (the time from EN,
and from the supply ramp, until HOLD falls). It runs `ugf_tb` under both
simulators and sets its unity-gain frequency at G = 1 into 500 pF beside the
loop testbench's at the same corner (the specification's row, within 15%).
The defaults in the file are its figures at tt.

## Tools

The project needs `signoff`, the sign-off command installed on this machine,
together with ngspice, Magic, Icarus Verilog 13, Verilator 5, Python 3 and
make. The plots of the model sweep and the datasheet need matplotlib
(`python3 -m pip install matplotlib`). Only a run that ends in SIGNOFF PASS is
signed off. A run that ends in SIGNOFF OPEN has failed only on rows listed in
`signoff/pending`, which CI prints.

## Use

The main job, the whole-circuit function testbench at the typical corner,
printing its figures:

    make function

The tests of the project's own measurements:

    make test

`make layout` writes the GDS of every drawn block into `build/layout/` and
`make picture` their PNGs. `make signoff` runs `signoff run` on every configuration in
`signoff/`, and `make sim BENCH=loop CORNER=ss_cold` runs one testbench at one
corner while designing. CI runs `.ci/run`, which installs what is missing,
then runs `make test` and `make signoff`.

Runs outside CI, each of which writes a page under `doc/`:

| Target | Page | What it runs |
| --- | --- | --- |
| `make crossings` | Crossings | loop, offset, function, start-up, inner loop, ring and rest over the 24 crossings of the ranges |
| `make rest-mismatch` | none, printed and recorded in the design failures | the rest rows on ten mismatch samples at ss_rclow_110_1v62 |
| `make offset-sigma` | none, printed and read by `make datasheet` | 200 offset samples at ss_cold with the drawn blocks extracted |
| `make operating-points` | Operating points | the headroom of every device at every crossing, IN 0.2 and 0.6 V, G = 1 and 2 |
| `make pole-zero` | Pole and zero map | both loops at tt, fitted, beside the DACRNM relations |
| `make model-values`, then `make model-sweep` | Model settling sweep | the model's settling testbench at every gain code and load at tt, ss_cold and ff_hot, beside the transistor settle testbench at G = 1.25 and 2, 100 and 500 pF |
| `make datasheet RUN="CI of ..." OFFSET_RUN="..."` | Datasheet | loop, step, supply rejection and noise curves at tt, with the CI run's figures and the model's |

## Layout of the tree

| Folder | Contents |
| --- | --- |
| `circuits/` | one subcircuit a file, and the levels `riba_amp` and `riba` |
| `layout/` | the Magic script and picture of each drawn block, and their shared procedures |
| `model/` | the real-number model and its testbenches |
| `bench/` | ngspice testbenches, one a figure group, the shared measurements and the joins' wire loads |
| `signoff/` | the configurations, the locked limits and the pending list |
| `runs/` | the configurations of the runs outside CI |
| `scripts/` | the generators of the crossings, operating-point, pole-zero, model sweep and datasheet pages, the model testbench with its block runs, and the model's runner |
| `tests/` | tests of the measurements with their decks in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, design review, compensation note, design failures and the generated pages |

The reference paper is cited as M. Jalalifar, M. Yavari and F. Raissi, "A
Novel Topology in Reversed Nested Miller Compensation Using Dual-Active
Capacitance" (the DACRNM paper).
