Floorplan
=========

The macro is placed with the output pads on its right edge. ldd_core (switch
pair, cascodes, VCAS replica, pulse stage, couplers and snubbers) sits against
the pads, so that OUTP and OUTN leave by short mirrored routes. The DAC sits
under the core and feeds TAIL upward, the predriver sits left of the core with
stage 3 facing the switch gates, and the delay line sits above the predriver,
next to the pulse stage.

::

    +--------------------+-------------------------------+
    | ldd_delay          |  ldd_core                     |
    |  (150 x 60 um)     |   pulse stage, couplers  ---> OUTP pad
    +--------------------+   switch, cascodes, VCAS      |
    | ldd_predrv         |   snubbers               ---> OUTN pad
    |  (100 x 80 um)     |   (300 x 250 um)              |
    +--------------------+-------------------------------+
    | reference, VBN     |  ldd_dac bits and replica     |
    |                    |   (200 x 150 um)              |
    +--------------------+-------------------------------+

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
22 mV at 31 mA and is left out. Once ldd_core is drawn, the nets inside it come
from the extracted layout and lose their estimates.
