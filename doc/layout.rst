Layout notes
============

Every leaf is drawn: the core, the second stage, the output stage, the bias,
the divider and the decoder. Each has a Magic script in ``layout/`` that
places the kit's device generators in rows, ties every well and the substrate
inside the cell with a tap ring, runs the nets on metal-2 buses and metal-3
trunks, and labels every port on metal 3 at the top of its trunk. The
procedures that the scripts share (a row of one-finger devices,
common-centroid and interdigitated orders, tap rings, trunks) are in
``layout/include/common.tcl``. ``make layout`` writes the GDS files into
``build/layout/`` and ``make picture`` the pictures beside the scripts.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Configuration
   * - riba_core
     - 193.7 x 463.5
     - 89,815
     - ``signoff/riba_core.toml``
   * - riba_stage2
     - 50.1 x 57.6
     - 2,890
     - ``signoff/riba_stage2.toml``
   * - riba_output
     - 42.1 x 82.3
     - 3,470
     - ``signoff/riba_output.toml``
   * - riba_bias
     - 142.7 x 285.4
     - 40,724
     - ``signoff/riba_bias.toml``
   * - riba_divider
     - 272.8 x 147.6
     - 40,289
     - ``signoff/riba_divider.toml``
   * - riba_decode
     - 39.8 x 70.5
     - 2,809
     - ``signoff/riba_decode.toml``

The areas are those that the CI run of 7996f0a prints for each block's
configuration.

Matching
--------

The core holds the input pair as a common-centroid array with a dummy at each
end of every row, the fold sinks and the load mirror as common-centroid pairs
of rows, and the cascodes interdigitated.

In the output stage M12 and M13 are drawn from one unit finger (7.56/0.18), in
one row with M12's finger in the middle of M13's five and a dummy finger at
each end, because their ratio sets the output current. The script stops with
an error if the two are given different fingers.

M9 (second stage), M14 (output stage) and M15 (core) set the quiescent current
of M14 and the gma current through their width ratios to M9. The three are
drawn with one finger length (0.25 um) and the same vertical orientation, in
one finger each for M9 (4.5 um) and M15 (5.4 um) and three fingers of
5.625 um for M14. One common finger width did not fit the sizes: fingers of
1.125 um for all three moved their currents through the narrow-width effect
and cost 5 degrees of outer margin, and 4.5 um fingers put M15 at 30 uA (the
design failures, section Inner loop at light load). The three blocks sit side
by side in the floorplan below, so their gates lie within about 100 um of
each other.

The N2 clamp of the second stage sits in the same NMOS row as M9. XMC and its
replica XMRC are one lvt unit finger (1/0.5), and the script stops with an
error if they are given different fingers, because the clamp's level rests on
their equal gate voltage. XMR is three fingers of M11's length (4/0.5). The
clamp sits about 0.1 V below N2's rest, far beyond the few millivolts that a
mismatch between XMR and M11 moves it, so the two are not drawn together.

Bias
----

The resistors stand at the bottom with XCD beside them. The NMOS devices are
above them in four rows inside one substrate ring (start-up and hold,
power-down, the beta multiplier, then the diodes), and the PMOS devices are at
the top in two rows inside one n-well ring. The trunks run up the right side,
with VBNC nearest the rows.

The beta multiplier is one row of 36 fingers of 20/1. XMB1 to XMB4 share all
their nets and are drawn as one group of 32 fingers, with the two fingers of
XMA at the quarter points and a dummy at each end. With ``|`` for a substrate
tap, the row reads ``|D B7|B A B8|B8 A B|B7 D|``. The script places these taps
itself, mirrored about the centre, because ``row`` counts its taps from the
left end. XMP1 to XMP4 are drawn from one 10/2 finger in one row,
``|D P3 P1 P2 P3 P4 D|``, with XMP1 and XMP2 at the centre of XMP3 and XMP4 at
the end nearest the trunks. The script stops with an error if XMA and XMB,
or XMP1 to XMP4, are given different fingers.

VBNC is kept short: the diode row with XMN2 and XMD4 at its trunk end lies
next to the PMOS, and XMP4 sits at the trunk end of its row. VBNC drives the
gates of the cascodes M5 and M6, and its capacitance takes inner-loop margin
(about 0.06 degrees per fF at ff with high passives, -10 C and 1.98 V, G = 2,
IN 0.6 V, 100 uA drawn and 100 pF), because the current buffer's gain at the
inner crossing rises as the cascode gates are held more firmly. The first
drawing put 50 fF on VBNC and read 18.3 degrees there. This one puts 31 fF on
it and read 19.8 degrees in the CI of 0fb3448, and 19.6 with the N2 clamp in
the CI of 7996f0a (design failures, sections Inner margin with the drawn bias
and Cycle after a small disturbance at G = 1). The join of VBNC to the core must stay as short when the top cell
is drawn.

XR1, XR2, XRH and XRD stand upright in one orientation with their top heads
in line. XRH and XRD are each ten segments of 0.35/100 joined on metal 1,
written the same way in the schematic, so both ends of each chain lie at the
top next to the NMOS. The schematic names the models of the drawn widths
(``sky130_fd_pr__res_high_po_0p35`` and ``_1p41``). XRD and XCD set when HOLD is released, so the 63 fF on
VBND adds to XCD's 1 pF. About 45 fF of it is Magic's edge capacitance
between XCD's own plates, which the kit's MIM model (an area term only) does
not have. With the extracted bias and every other block as schematic, the
output settles 1.95 to 4.24 us after a 1 us supply ramp (the locked row,
CI of 7996f0a), against the limit of 20 us.

Decoder
-------

The decoder is one row of eleven NMOS below one row of eleven PMOS in a
single n-well, every device a single minimum-length finger (1/0.15 PMOS,
0.42/0.15 NMOS). The columns follow the gates from left to right: the G0 and
G1 inverters, the four NOR gates for S0 to S3 and the EN inverter. Each NOR
gate is two columns, its series PMOS over its parallel NMOS, and the two
devices of a column share one gate net. The series nodes p0 to p3 are joined
by a short metal-2 strap between their two PMOS and have no trunk. The trunks
are drawn at a 1.5 um pitch instead of 3 um, because every net of the block
carries gate current only. Each select carries 15 to 18 fF, and the selects
settle at the rails, so the locked row's worst figure (0.282% at ff_hot)
equals that of the schematic decoder.

Divider
-------

The divider is one row of the 30 res_high_po units (5.73/18.3) with a dummy
at each end, all in the same orientation. Its gain is a ratio of unit counts,
so the units are interleaved to give the two sections at each switched tap
(15, 20, 24 and OUT) nearly the same centroid. From left to right the row
holds units 8 to 14, 27 to 23, 18 to 15, 19 to 22, 28 to 30 and 7 to 1. The
interleaving was judged by reading this order against the row's centre. The
groups of units 21 to 24 and 25 to 30 are centred exactly. Units 1 to 15 and
16 to 20 are each off centre by half a unit pitch in sum, in opposite
directions, the closest that their odd counts allow, so the two sections at
taps 20 and 24 share their centroid and those at tap 15 lie a fifteenth of a
pitch apart. Unit 1 is at the right end, next to the trunks, to keep the VSS
and OUT ends of the string short.

Because every unit faces the same way, the string runs as a serpentine. The
link from unit k to unit k + 1 is at the top of the row for odd k and at the
bottom for even k. Links between neighbours are metal-1 straps, all alike.
Links 7, 14, 18, 22 and 27 jump along the row, and each runs on a track of its
own above or below the row, on metal 3 and metal 4 together, sized for about
0.25 Ohm. The OUT end of unit 30 reaches the OUT trunk on a track of the same
kind. The switches sit below the row, each under its tap, and the lead
capacitor is drawn as its three 26 um MIM units in a row below the switches.

The resistances along the links, between the terminals of the two units, are
read from the extraction with resistance (parasitics "rc") of the signoff run
of ``signoff/riba_divider.toml``:

.. list-table::
   :header-rows: 1

   * - Link
     - Drawn as
     - Resistance (Ohm)
   * - odd links between neighbours
     - metal-1 strap above the row
     - 5.661
   * - even links between neighbours
     - metal-1 strap below the row
     - 3.270
   * - 7
     - track above the row
     - 5.733
   * - 27
     - track above the row
     - 5.630
   * - 14
     - track below the row
     - 3.393
   * - 18
     - track below the row
     - 3.154
   * - 22
     - track below the row
     - 3.230
   * - VSS port to unit 1
     - strap to the VSS trunk
     - 4.056
   * - OUT port to unit 30
     - track to the OUT trunk
     - 3.216

Every figure holds the contacts of both unit heads. Magic extracts a head
above the row with about 1.2 Ohm more than one below it, although the two are
drawn alike, and every unit has one head of each kind, so the difference is
common to all units. No jump differs by more than 0.12 Ohm from a neighbour
link on the same side of the row, and summed over each section the links move
the gain by less than 0.004% at any code. The 188 fF between FB and OUT is the
top plates' metal 4 over the bottom plates and adds 4.6% to the lead
capacitor. With the drawn divider, the gain error at G = 2 reads -0.191 to
+0.161% (mean and 3 sigma of 30 samples at tt) against -0.143 to +0.112% for
the schematic divider, and 300 samples at tt (``signoff sim`` on commit
3e54009) give a sigma of 0.0431% against 0.0416%, so the difference at 30
samples is mostly sampling. The locked row runs at the five corners, where
the CI run of 7996f0a reads -0.109% (ss_rclow_110_1v62) to +0.149% (ff_hot)
as the mean less and plus 3 sigma of 30 samples.

Sensitive nets
--------------

The inner Miller loop at 100 pF loses several degrees for every 0.1 pF on N2
or NA, so these nets are kept short. The figures below are the summed
capacitors of each block's extracted netlist (``signoff extract`` on commit
91079a3, and on e0c0442 for the second stage).

.. list-table::
   :header-rows: 1

   * - Net
     - Block
     - To substrate (fF)
     - To other nets (fF)
     - What it carries
   * - NA
     - riba_core
     - 121
     - 440 to N2
     - Cm2's metal-3 bottom plates, which no schematic run of the kit's MIM
       model sees, Ra's head and M15's drain. The 440 fF to N2 are the
       straps over the plates and add to Cm2.
   * - N2
     - riba_core
     - 10
     - 5 to OUT
     - Cm2's top-plate bar and its trunk
   * - N2
     - riba_stage2
     - 9
     - 7 to VDD and VBP, 2 to VC and VR
     - the drains of M9, M10, XMH, XMD and the clamp XMC, on the bus nearest
       the trunk
   * - N2
     - riba_output
     - 3
     -
     - the gate of M11 and its trunk
   * - NG
     - riba_output
     - 6
     - 11 to VDD, EN and OUT
     - M11's drain and the gates of M12 and M13, one row apart
   * - N1
     - riba_core
     - 27
     - 132
     - the drains of M6 and M8B and the gate of M15
   * - N1
     - riba_stage2 and riba_output
     - 8
     - 4
     - the gates of M9 and M14

Floorplan of the joins
----------------------

Until the top cell is drawn, the joins of N1 and N2 between the drawn blocks
are two capacitors in ``bench/joins.inc``, which every deck of the amplifier
hangs on its own path to N1 and N2; ``riba_amp`` holds no ideal element, since
netgen refuses them in a subcircuit that LVS reads. They come from this
floorplan, with the second and output stages beside the ends of the core's N1
and N2 trunks::

    +--------------------------------+------------+
    |                                | riba_      |
    |  riba_core                     | output     |
    |                                | 42 x 82    |
    |  rows of the first stage,      +------------+
    |  Cm1 and Cm2 arrays   trunks   | riba_      |
    |  193.7 x 463.5        N1, N2 --| stage2     |
    |                                | 50 x 58    |
    +--------------------------------+------------+

N1 runs from the core's trunk to M9's gate (about 60 um) and on to M14's gate
(about 60 um more), and N2 from Cm2's bar to the drains of the second stage
(about 40 um) and on to M11's gate (about 60 um). At the core's metal-3 trunk
density of about 0.08 fF per um, the joins are 10 fF on N1 (about 120 um) and
8 fF on N2 (about 100 um). A test checks that every deck that builds the
amplifier carries the two, ``bench/inner.sp`` too, which wires the leaves
itself to cut the loop.
