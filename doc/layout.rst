Layout notes
============

Three blocks are drawn: the core, the second stage and the output stage. Each
has a Magic script in ``layout/`` that places the kit's device generators in
rows, ties every well and the substrate inside the cell with a tap ring, runs
the nets on metal-2 buses and metal-3 trunks, and labels every port on metal 3
at the top of its trunk. The procedures that the three scripts share (a row of
one-finger devices, common-centroid and interdigitated orders, tap rings,
trunks) are in ``layout/include/common.tcl``. ``make layout`` writes the GDS files into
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
     - 35.0 x 48.0
     - 1,682
     - ``signoff/riba_stage2.toml``
   * - riba_output
     - 42.1 x 82.3
     - 3,470
     - ``signoff/riba_output.toml``

The areas are those of the signoff runs of each block's configuration on
commit 91079a3.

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

Sensitive nets
--------------

The inner Miller loop at 100 pF loses several degrees for every 0.1 pF on N2
or NA, so these nets are kept short. The figures below are the summed
capacitors of each block's extracted netlist (``signoff extract`` on commit
91079a3).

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
     - 8
     - 6 to VDD and VBP
     - the drains of M9, M10, XMH and XMD, on the bus nearest the trunk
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

Until the top cell is drawn, ``riba_amp`` carries the joins of N1 and N2
between the drawn blocks as two capacitors. They come from this floorplan,
with the second and output stages beside the ends of the core's N1 and N2
trunks::

    +--------------------------------+------------+
    |                                | riba_      |
    |  riba_core                     | output     |
    |                                | 42 x 82    |
    |  rows of the first stage,      +------------+
    |  Cm1 and Cm2 arrays   trunks   | riba_      |
    |  193.7 x 463.5        N1, N2 --| stage2     |
    |                                | 35 x 48    |
    +--------------------------------+------------+

N1 runs from the core's trunk to M9's gate (about 60 um) and on to M14's gate
(about 60 um more), and N2 from Cm2's bar to the drains of the second stage
(about 40 um) and on to M11's gate (about 60 um). At the core's metal-3 trunk
density of about 0.08 fF per um, the joins are 10 fF on N1 (about 120 um) and
8 fF on N2 (about 100 um). ``bench/inner.sp``, which wires the blocks itself
to cut the loop, carries the same two capacitors, and a test checks that the
two files agree.
