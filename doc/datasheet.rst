ldd datasheet
=============

ldd is a 2.5 Gbit/s laser-driver macro in SKY130. It switches up to 31 mA
of modulation current between a bare DFB laser die on OUTP and an identical
dummy on OUTN, from a 1.8 V core supply. A three-stage CML predriver steers a
cascoded current switch whose tail is a 5-bit current DAC. A delayed copy of
the data fires a CML edge-pulse stage, whose swing reaches both outputs
through equal 2.7 pF MIM couplers and opposes the overshoot of the ring
between the bond wires and the pad capacitance. A series RC snubber on each
output damps the rest. DLY sets when the pulse starts and PEA its amplitude.
A serial test register forces the data, turns the pulse off and routes a
1:100 replica of the modulation current to ATEST.

.. image:: ldd_core.png
   :width: 45%

The drawn core ldd_core (switch, cascodes, VCAS replica, pulse stage,
couplers and snubbers) measures 184.7 by 287.5 um. The picture comes from
``make layout-png``.

Ports
-----

=============== ========= ==========================================================
Port            Direction Function
=============== ========= ==========================================================
VDD, VSS        supply    core supply, 1.62 to 1.98 V
VLD             supply    laser rail, 3.0 to 3.6 V, for the VCAS replica and the
                          stage-3 follower's bias
DINP, DINN      input     CML data, 0.4 V per side under VDD
IREF            input     100 uA reference, sunk
MOD[4:0]        input     modulation code, 1 mA per LSB
DLY[2:0]        input     pulse start code, about 24 ps per step at tt
PEA[2:0]        input     pulse amplitude code, up to about 4 mA per pulse pair
FORCE_EN        input     forces the data to FORCE_VAL
FORCE_VAL       input     forced data level
PE_OFF          input     turns the pulse stage off
REP_EN          input     routes the replica current to ATEST
OUTP, OUTN      output    laser cathode and dummy, through the pads
ATEST           output    replica current, MOD x 10 uA, sunk
=============== ========= ==========================================================

The code and test pins take CMOS levels. FORCE_EN, FORCE_VAL, PE_OFF and
REP_EN are driven by the test register (Test register, below).

Operating conditions
--------------------

==================================== ========================================
Condition                            Range
==================================== ========================================
core supply VDD                      1.62 to 1.98 V
laser rail VLD                       3.0 to 3.6 V
junction temperature                 -40 to 105 C
bit rate                             2.5 Gbit/s NRZ (400 ps)
data input                           CML, 0.4 V per side, 50 ps 20-80% edges,
                                     200 ohm source per side
reference                            100 uA into IREF
load                                 laser die (diode of 1.10 V at 30 mA and
                                     10 ohm) with 1.0 nH bond wires to VLD and
                                     to the pad, 0.5 pF pad, 20 mA bias through
                                     a ferrite bead (1 uH parallel 600 ohm)
==================================== ========================================

Every figure is judged at five corners. The laser and its bias tee belong to
the testbench (``benches/laser.sp``), never to the macro.

======= ======= ======= ====== ============== =======
Corner  Process VDD     Temp.  Resistors, MIM VLD
======= ======= ======= ====== ============== =======
tt      tt      1.80 V  27 C   typical        3.3 V
ss_hot  ss      1.62 V  105 C  high           3.0 V
ss_cold ss      1.62 V  -40 C  high           3.0 V
ff_cold ff      1.98 V  -40 C  low            3.0 V
ff_hot  ff      1.98 V  105 C  low            3.6 V
======= ======= ======= ====== ============== =======

RESULTS_PLACEHOLDER

Design
------

Output stack
~~~~~~~~~~~~

The switch pair is 400 um of 1.8 V device at L=0.15 under 500 um
g5v0d10v5 cascodes. Stage 3 of the predriver hangs its loads from a 2.88 mm
native follower, whose gate comes from a replica chain at 100 uA: a follower
replica, a resistor that drops the replica's drain to the switch's drain
level, and a switch replica at the switch's current density over a resistor
that sets the tail level. The switch gates' high level is therefore one switch
gate-source voltage above about 0.4 V, and the tail stays within 0.35 to
0.45 V at every corner instead of following VDD. The follower's gate sits
above VDD at 1.62 V, so its bias is mirrored from the laser rail.

VCAS comes from a diode-connected thick-oxide cascode replica fed from VLD
through a resistor. Its source sits on a node that two thin followers of GP
and GN hold one threshold under the on gate, so VCAS tracks the on side of the
stack. It is decoupled by 10.9 pF of MIM. A 10.9 kohm bleed on each switch
drain keeps the off cascode conducting, so the off drain stays under VDD.

Stage 2 of the predriver carries a 0.69 mA offset current on its negative
output. Without it the laser's ones come out 30 to 50 ps short, most of that
from the switch pair itself.

DAC
~~~

Every bit keeps its gate on its own bias line VBD at every code and is
switched in its drain, with no dump, so a bit that is off draws nothing and a
code change moves no gate charge. The 1:100 replica on ATEST follows the same
scheme. The tails of the predriver, delay line and pulse stage run from a
separate copy of the reference, VBN.

Pulse path
~~~~~~~~~~

The delay line takes the data at stage 1 of the predriver, so forcing the data
also stops the pulse. Tap cells of about 44 ps give three taps two cells
apart. DLY2 picks a tap pair through two CML muxes, and DLY1 and DLY0 blend
the pair in quarters in the output cell that drives D, so each code adds about
24 ps at tt and the law stays linear at every corner. DD follows D through
two short cells and an identical output cell, so the width of the pulse does
not depend on DLY.

The pulse stage's D pair steers into XN and its DD pair into XP, under
thick-oxide cascodes whose gates are at VDD, into 100 ohm loads. On a rising
laser current P rises for the width of the pulse and pushes charge into the
laser cathode through its coupler, against the overshoot. PEA sets each
pair's tail in binary steps up to about 4 mA, and PE_OFF turns both off. D and
DD sit 0.3 V under VDD with 0.4 V per side, because the pulse pairs' drains
sit near 0.5 V.

The snubber is 150 ohm in series with 2.5 pF to VDD on each output. A 50 ohm
snubber damped harder but slowed the laser's fall past 90 ps.

Drawn core
~~~~~~~~~~

ldd_core is drawn in Magic from the kit's device generators by three
scripts in ``layout/``, one for each of ldd_switch, ldd_pulse and the core
itself. It measures 184.7 by 287.5 um (53,107 um2) and passes the kit's
KLayout DRC deck, Magic's full rules and LVS in
``signoff run signoff/ldd_core.toml``. The switch pair and the cascodes are
interdigitated about a common centroid, the couplers and snubbers are
mirror-image MIM columns either side of the centre line, and OUTP and OUTN
leave on metal 4 by mirrored routes at the core's left and right edges. The
coupling from P to OUTP, MIM and extracted wiring, equals that from PN to
OUTN (row coupling_balance, at most 1%). the floorplan note (``doc/floorplan.rst``) describes the
placement.


Every whole-circuit bench simulates the core as extracted by signoff
(capacitance only), with each transistor's fingers merged back into one
multi-finger device by ``tools/merge_fingers.tcl`` (``make extract``). With
capacitance only, the fingers of one device share all four nets, so the
merge keeps every net and capacitor and brings the core from 376 transistor
instances to 48. A PRBS7 run then takes about the schematic's CPU time
instead of three times as much; on the first drawn switch the short pattern
at ff_hot gave a fall 0.3 ps apart from the unmerged netlist. The other
blocks stay schematic, with the wire loads of the floorplan note (``doc/floorplan.rst``) up to the
core's edge.

Test register
-------------

ldd_treg (``rtl/ldd_treg.sv``) is the serial register through which a
production tester sets the macro's test modes. It is an 8-bit shift register
clocked on the rising edge of TCK, followed by a 4-bit update register that
drives the test pins of the core. Data shift in while SHIFT is high and reach
the outputs only when UPDATE is high at an edge, so the outputs hold still
during a shift. RST_N clears both registers asynchronously, which selects
normal operation.

Ports
~~~~~

========= ========= ===================================================
Port      Direction Function
========= ========= ===================================================
TCK       input     test clock, 50 MHz, rising edge active
RST_N     input     asynchronous reset, active low
SHIFT     input     shifts SDI in at each rising edge of TCK
UPDATE    input     copies bits 3 to 0 to the outputs at a rising edge
SDI       input     serial data in
SDO       output    serial data out, bit 7 of the shift register
FORCE_EN  output    forces the laser data to FORCE_VAL
FORCE_VAL output    forced data level
PE_OFF    output    disables pre-emphasis
REP_EN    output    routes the replica current to ATEST
========= ========= ===================================================

Register map
~~~~~~~~~~~~

=== ========= =========== ===========================================
Bit Name      Reset value Function
=== ========= =========== ===========================================
0   FORCE_EN  0           data forced to FORCE_VAL when 1
1   FORCE_VAL 0           level of the forced data
2   PE_OFF    0           pre-emphasis off when 1
3   REP_EN    0           replica current on ATEST when 1
4-7 spare     0           shifted through, drive nothing
=== ========= =========== ===========================================

After reset no data are forced, pre-emphasis is on and the replica is off.

Shift and update
~~~~~~~~~~~~~~~~

A word is sent bit 7 first. Each rising edge of TCK with SHIFT high moves the
register one place toward bit 7 and loads SDI into bit 0, so the first bit
sent lands in bit 7 after eight edges. SDO shows bit 7 and changes just after
the edge, so the previous contents come out on SDO, bit 7 first, while a new
word goes in. A shift of more than eight edges keeps the last eight bits.

A rising edge with UPDATE high copies bits 3 to 0 to the update register.
When SHIFT is also high at that edge, the copy takes the contents ahead of
that edge's shift. An edge with neither SHIFT nor UPDATE high changes
nothing. To force the data high, for example, the tester shifts in 0x03 in
eight edges with SHIFT high and then gives one edge with UPDATE high.

RST_N low clears both registers at once, without a clock edge. It must be
released at least the flip-flop's recovery time ahead of a rising edge of
TCK, which the tester timing below covers.

Verification
~~~~~~~~~~~~

``benches/treg/ldd_treg_tb.sv`` runs the register in Icarus beside a
behavioural model (a queue of the last eight bits shifted in and a held
copy). Directed words, shifts of 0 to 19 bits, SHIFT with UPDATE, UPDATE
alone, resets asserted between edges in the middle of a shift, and 50,000
random cycles with a fixed seed are compared on all five outputs after every
edge. Any change of FORCE_EN, FORCE_VAL, PE_OFF or REP_EN while SHIFT alone is
high counts as a failure, as does an unknown output. The reset test
(``ldd_treg_reset_tb.sv``) starts with every input unknown, asserts RST_N,
and counts the outputs that are X or Z, then again after four clocks with
known inputs. ``make treg`` runs both.

The planted fault ``tests/faults/update_from_spare_bits.patch`` makes the
update register load bits 7 to 4. The bench gives 46,361 failures with it.

Implementation
~~~~~~~~~~~~~~

``flow/run.sh`` (``make flow``) takes the register through the stock
OpenROAD flow on sky130hd in ``build/flow``, with the settings in
``flow/config.mk`` and the constraints in ``flow/ldd_treg.sdc``. The die is
60 by 60 um. The flow repairs and times two corners, slow
(``sky130_fd_sc_hd__ss_100C_1v60``) and fast
(``sky130_fd_sc_hd__ff_n40C_1v95``), with a hold margin of 0.1 ns and a
derate of 0.95 early and 1.05 late on every cell and net. TCK has a 20 ns
period, 0.2 ns of setup and 0.05 ns of hold uncertainty.

================ ================================================
Tester timing    Value, against the rising edge of TCK at the pin
================ ================================================
inputs           change 1.0 to 4.0 ns after the edge
outputs          valid 4.0 ns before the next edge
outputs          held 0.5 ns after the edge
input drive      sky130_fd_sc_hd__buf_2
output load      10 fF
================ ================================================

Violations are the detailed router's DRC count, the nets that fail the
antenna check after routing and the unrouted signal nets. Slack is timed by
OpenSTA on the final database with the flow's own OpenRCX extraction, which
is one nominal extraction shared by both corners. The flow's own DRC and LVS
targets are not run.

Results
~~~~~~~

The figures below were printed by the commands in the table on commit
8f26858. The flow itself took 109 s and the whole flow bench 1 min 52 s.
The routed block has 42 cells with 650.6 um2 of cell area, besides 30 tap
cells.

==================== ====== ===================== ================================================= =======
Figure               Value  Corner                Command                                           Commit
==================== ====== ===================== ================================================= =======
treg.failures        0      none (logic)          ``signoff sim signoff/ldd.toml treg --corner tt`` 8f26858
treg.unknown_outputs 0      none (logic)          ``signoff sim signoff/ldd.toml treg --corner tt`` 8f26858
flow.violations      0      none (routing)        ``signoff sim signoff/ldd.toml flow --corner tt`` 8f26858
flow.setup_slack_ns  12.780 slow (14.804 at fast) ``signoff sim signoff/ldd.toml flow --corner tt`` 8f26858
flow.hold_slack_ns   0.248  fast (0.351 at slow)  ``signoff sim signoff/ldd.toml flow --corner tt`` 8f26858
==================== ====== ===================== ================================================= =======

TESTPINS_PLACEHOLDER

Real-number model
-----------------

``model/ldd_model.sv`` is a real-number SystemVerilog model of the OUTP
side of the macro together with its laser, pad and bias tee. It advances
eight state variables by one fourth-order Runge-Kutta step of 1 ps on each
clock of its testbench (``model/ldd_model_tb.sv``), which Verilator builds.
With the pad at v, the coupler node's change from its settled level at p
and the laser current i, the equations are:

- laser loop: L di/dt = VLD - Vd(i) - R i - v, with L the two 1 nH bond
  wires, R the die's 10 ohm, and Vd the die's diode (n = 2, with ngspice's
  default temperature law for its saturation current);
- switch current: isw = Ioff + Idac c(v) [s - k (s - y)], where the steered
  share s adds, at each data edge, the on-side stack's current after a
  rising or a falling edge as the transistors give it (a table from 300 ps
  ahead of the edge to 4 ns after it). The table holds the predriver's edge
  and the overshoot of the switch current itself, which is the tail node's
  charge flowing through the side that turns on. y follows s with the slow
  settling time, and k is the slow settling;
- stack compliance: c(v) = 1 - exp(-(v - V0)/Vk), so the current falls
  once the pad drops under the stack's need;
- pulse: the current that the pulse pairs add to the coupler node after a
  rising or a falling data edge, again a table, which carries the pulse's
  start, width, amplitude and polarity;
- output network: the pad and the coupler node share the coupler's
  current, (Cout + Cpad) dv/dt + Cc d(v - p)/dt = i - isw - isnub - ibead - iloss
  and Cl dp/dt - Cc d(v - p)/dt = -p/Rl + ipulse. The snubber is Rs in
  series with Cs to VDD, the loss branch Rloss in series with Closs, and the
  bias tee the bead (1 uH parallel 600 ohm) into 2 pF and the 20 mA sink.

The model bench (``benches/model.tcl``, bench ``model``) reads every
parameter at the corner from runs of the blocks through the corner's models
and the same netlists as the other benches, and prints them with its
figures:

=============================== =====================================================
Parameters                      Read from
=============================== =====================================================
Idac, Ioff                      settled laser-die levels of the step run (MOD 31, the
                                corner's codes, 20-bit runs each way)
switch tables                   the on-side cascode's channel current after the step
                                run's rising and falling data edges, as a share of the
                                modulation, divided by the compliance at the
                                transistors' own pad
V0, Vk                          the stack run: data held on, the pad pulled from 1.8 V
                                to 0 V by a source beside the laser; the 50% and 95%
                                points of the cascode's current
Cc, Cs, Rs                      the kit's MIM and poly devices of the core's netlist at
                                the corner
Rl, Cl                          the coupler node's transfer at 1 GHz in the core run
                                (ldd_core alone at the step's settled levels)
Cout, Closs, Rloss              the core run's admittance at OUTP, at 10 MHz and at
                                2 GHz, less the snubber and the coupler branch
pulse tables                    the coupler node's KCL in the step run, which gives the
                                pulse pairs' current against its settled value
k, slow time                    the laser current of the step run against the
                                model's own without it, 1 to 7 ns after each long run
VDD, VLD, temperature           the corner
laser, pad, bias tee            ``benches/laser.sp``
=============================== =====================================================

The bench then runs PRBS15 (32,767 bits with 20 ahead and 8 behind) in the
model for the eye height at the best sampling phase against the settled
modulation (eye15_pct), PRBS7 in the model for its jitter, measured by the
same Tcl code as the transistors' (dj_ps), and PRBS7 on transistors at the
same codes, and prints the difference of the two jitters (dj_gap_ps). A
PRBS15 run takes about 30 s of CPU. ``make model-eyes`` runs the bench at
every corner and draws the model's PRBS7 eye at tt and its PRBS15 eye at
the corner with the lowest eye into ``build/model/``.
