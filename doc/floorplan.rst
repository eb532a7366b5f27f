Floorplan
=========

The macro is placed with the two output pads above it. ldd_core (switch pair,
cascodes, VCAS replica, pulse stage, couplers and snubbers) is drawn in
``layout/``, 184.7 by 287.5 um. OUTP and OUTN leave it on metal 4 at the same
height on its left and right edges and turn up to their pads by mirrored
routes. The predriver and the DAC sit under the core, where GP, GN and TAIL
enter its bottom edge, and the delay line sits left of the core's upper half,
with D and DD entering the pulse stage's inputs on the core's top edge.

::

              OUTP pad                              OUTN pad
                 |    +--------------------------+     |
                 |    |  pulse stage             |     |
    +------------+    |  (inputs on top)         |     |
    | ldd_delay  |    |                          |     |
    | 150 x 60 um|    |  snubbers and couplers   |     |
    +------------+    |  (mirrored MIM columns)  |     |
                 +----+                          +-----+
                      |  switch, cascodes, VCAS  |
    +------------+    |  ldd_core 185 x 288 um   |
    | ldd_predrv |    +--------------------------+
    | 100 x 80 um|    | ldd_dac bits and replica |
    +------------+    | 200 x 150 um             |
    | reference  |    +--------------------------+
    +------------+

Core layout
-----------

The switch pair and its cascodes are split into four 10-finger units each,
in one row per device pair in the column order P N N P N P P N, so both
devices share a centroid and the row is its own mirror image with P and N
exchanged. The cascode row sits over the switch row, column for column, so
each drain node is short. The output risers are 2.5 to 3 um wide, and the
two phases cross only twice, on metal 1 under metal 3, which keeps OUTP to
OUTN at 4.5 fF. The gate buses are 0.3 um metal 1 kept clear of the tail
and drain plates, so each gate carries 43 fF of wiring, 8 fF of it to its
own drain. The VCAS replica sits below the rows and its 10.9 pF of MIM in
two columns at the sides.

Above the switch, each coupler is a column of two MIM units of 24.7 by
26.7 um and each snubber capacitor a column of two 24.7 um units, the P
side's drawn and its mirror image placed for the N side. The couplers sit either side of the centre line, the snubber
capacitors outside them and the 150 ohm snubber resistors outermost. OUTP
and OUTN reach the top plates on metal 4 from the cascode drains, and P and
PN come down onto the bottom plates on metal 3 from the pulse stage, which
is drawn mirrored about the same line and placed upside down above the
capacitors. The extracted capacitance from P to OUTP equals that from PN to
OUTN (row coupling_balance).

.. image:: ldd_core.png

The picture comes from ``make layout-png``.

Wire loads
----------

The nets between blocks that stay schematic carry a capacitance to VSS in the
schematic of the block that drives them. The estimate is about 0.15 fF per um
of route on metal 2 or 3 with neighbours, and the area term for wide routes.

.. list-table::
   :header-rows: 1

   * - net
     - route
     - estimate
     - placed in
   * - GP, GN
     - predriver stage 3 to the switch gates, 130 um
     - 20 fF each
     - ldd_predrv
   * - TAPP, TAPN
     - predriver stage 1 to the delay line, 100 um
     - 15 fF each
     - ldd_predrv
   * - DP, DN, DDP, DDN
     - delay line to the pulse pairs, 200 um
     - 30 fF each
     - ldd_delay
   * - TAIL
     - DAC bits to the switch sources, 150 um at 10 um width
     - 40 fF
     - ldd_dac
   * - VBN
     - reference to every tail of the predriver, delay line and pulse stage,
       400 um in all
     - 60 fF
     - ldd_dac
   * - VBD
     - reference to the bit gates, 60 um
     - 10 fF
     - ldd_dac

The series resistance of TAIL (about 15 squares of metal 3, 0.7 ohm) drops
22 mV at 31 mA and is left out. Inside ldd_core every net comes from the
extracted layout, capacitance only, and the estimates above stop at the
core's edge.
