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

The figures hold once the bias has settled after VDD, VLD and IREF are up.
Until then a DAC bit that is on can carry far more than its set current, so
MOD is held at 0 during power-up.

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

Results
-------

Every figure below comes from one ``.ci/run`` (``make check``) on commit
22eedc0, in a fresh clone with an empty HOME. ``signoff run
signoff/ldd.toml`` simulated ldd_core (switch, cascodes, VCAS replica, pulse
stage, couplers and snubbers) as its extracted layout, and the predriver,
the delay line and the DAC as their schematic netlists, with junction areas
and the wire loads of the floorplan note (``doc/floorplan.rst``). Every
corner ran its process's pulse codes (Pulse codes, below). The rise and the
fall are the slowest of every edge of the judged PRBS7 period, and the
replica row is the worst of every code from 1 to 31. Worst is over the five
corners unless a corner is named, and the range in brackets is over the
corners. The table was written by ``tools/results_table.py`` from that run's
``build/signoff/ldd/report.json``.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 20 20

   * - row
     - limit
     - worst
     - where (range over the corners)
     - simulated as
   * - PRBS7 bit errors at tt (function_tt)
     - at most 0
     - 0
     - tt
     - extracted core
   * - PRBS7 bit errors (function)
     - at most 0
     - 0
     - tt
     - extracted core
   * - modulation current at MOD 31 (mApp) (imod_max_code)
     - at least 24
     - 30.78806
     - ss_hot
     - extracted core
   * - PRBS7 deterministic jitter (ps pp; stretch row at most 30) (dj_prbs7)
     - at most 50
     - 27.5
     - ss_cold (15.04 to 27.5)
     - extracted core
   * - 20-80% rise of the laser-die current, slowest of every edge (ps) (rise_20_80)
     - at most 90
     - 83.83
     - ss_hot (69.71 to 83.83)
     - extracted core
   * - 20-80% fall of the laser-die current, slowest of every edge (ps) (fall_20_80)
     - at most 90
     - 93.78
     - ff_hot (69.64 to 93.78)
     - extracted core
   * - full-scale error, mean +/- 3 sigma of 30 samples (%) (fullscale_error_mc)
     - at least -5, at most 5
     - -1.935091
     - tt vdd=1.62, 3sigma of 30 samples (-1.9351 to 1.6123)
     - extracted core
   * - replica against modulation/100, worst of MOD 1 to 31 (%) (replica_ratio)
     - at least -5, at most 5
     - 1.36437
     - ff_hot (-0.31574 to 1.3644)
     - extracted core
   * - core power, PRBS7, every code at maximum (mW) (core_power)
     - at most 45
     - 44.3192
     - tt
     - extracted core
   * - PRBS15 eye height against the modulation (%) (eye_prbs15_model)
     - at least 70
     - 92.59
     - ff_hot (92.59 to 97.25)
     - model
   * - model PRBS7 jitter against the transistors' (ps) (model_dj_agreement)
     - at most 10
     - 1.871
     - ss_hot (0.6918 to 1.871)
     - model and extracted core
   * - test register testbench mismatches (logic_bench)
     - at most 0
     - 0
     - tt
     - RTL, Icarus
   * - unknown outputs after reset (logic_reset)
     - at most 0
     - 0
     - tt
     - RTL, Icarus
   * - DRC, antenna and unrouted nets after the flow (flow_violations)
     - at most 0
     - 0
     - tt
     - routed, sky130hd
   * - worst setup slack, slow and fast, 5% derate (ns) (flow_setup_slack)
     - at least 0
     - 12.7797
     - tt
     - routed, sky130hd
   * - worst hold slack, slow and fast, 5% derate (ns) (flow_hold_slack)
     - at least 0
     - 0.2477
     - tt
     - routed, sky130hd
   * - overshoot at the process's codes (% of modulation) (ring_overshoot)
     - at most 20
     - 19.06
     - ss_cold (9.637 to 19.06)
     - extracted core
   * - overshoot with PE_OFF less at the codes (points) (ring_pulse_gain)
     - at least 5
     - 4.285
     - ff_hot (4.285 to 7.202)
     - extracted core
   * - overshoot at DLY less the lowest of DLY - 1, DLY, DLY + 1 (points) (ring_dly_best)
     - at most 0.5
     - 0
     - tt
     - extracted core
   * - the process's DLY code (ring_dly_inside)
     - at least 1, at most 6
     - 1
     - ss_hot (1 to 3)
     - extracted core
   * - the process's PEA code (ring_pea_on)
     - at least 1
     - 7
     - tt
     - extracted core
   * - laser pad minimum (V) (ring_pad_min)
     - at least 0.8
     - 0.8982
     - ss_cold (0.8982 to 1.556)
     - extracted core
   * - pulse pairs, largest terminal voltage (V) (ring_pulse_thin_oxide)
     - at most 1.98
     - 1.771
     - ff_hot (1.327 to 1.771)
     - extracted core
   * - stack current sag through the dip (%) (ring_sag)
     - at most 5
     - 1.584
     - ff_cold (0.1153 to 1.584)
     - extracted core
   * - switch tail at MOD 31, low bound (V) (bias_tail)
     - at least 0.35
     - 0.364307
     - ss_cold (0.36431 to 0.39531)
     - extracted core
   * - switch tail at MOD 31, high bound (V) (bias_tail_high)
     - at most 0.45
     - 0.442455
     - ff_hot (0.39136 to 0.44245)
     - extracted core
   * - cascode Vds less Vdsat (V) (bias_cascode_margin)
     - at least 0.05
     - 0.0755995
     - ff_hot (0.0756 to 0.28286)
     - extracted core
   * - switch Vds less Vdsat (V) (bias_switch_margin)
     - at least 0.05
     - 0.0551281
     - ss_hot (0.055128 to 0.31564)
     - extracted core
   * - DAC bits' Vds less Vdsat in the crossing (V) (bias_bit_margin_edge)
     - at least 0
     - 0.0376214
     - ss_hot (0.037621 to 0.11162)
     - extracted core
   * - switch drain above the tail (V) (bias_switch_headroom)
     - at least 0.2
     - 0.300488
     - ss_hot (0.30049 to 0.42441)
     - extracted core
   * - off switch device under threshold (V) (bias_off_margin)
     - at least 0.1
     - 0.288583
     - ff_hot (0.28858 to 0.39715)
     - extracted core
   * - switch pair, largest terminal voltage (V) (bias_thin_oxide)
     - at most 1.98
     - 1.90554
     - ff_hot (1.6098 to 1.9055)
     - extracted core
   * - span of D's start over DLY (ps) (delay_span)
     - at least 120
     - 130.381
     - ff_cold (130.38 to 178.63)
     - extracted core
   * - largest step of D's start (ps) (delay_step)
     - at most 30
     - 29.9325
     - ss_hot (20.07 to 29.933)
     - extracted core
   * - smallest step of D's start (ps) (delay_monotonic)
     - at least 0
     - 17.0855
     - ff_cold (17.085 to 22.116)
     - extracted core
   * - DD - D, shortest (ps) (delay_width_low)
     - at least 100
     - 124.55
     - ff_cold (124.55 to 176.87)
     - extracted core
   * - DD - D, longest (ps) (delay_width_high)
     - at most 200
     - 188.089
     - ss_hot (126.82 to 188.09)
     - extracted core
   * - VBN after MOD 15 to 16 (%) (codestep_bias)
     - at most 5
     - 0.643932
     - ss_hot (0.10191 to 0.64393)
     - extracted core
   * - settling after MOD 15 to 16, each data bit to 2% of 16 mA (ns) (codestep_settle)
     - at most 10
     - 1.232
     - ss_hot (1.167 to 1.232)
     - extracted core
   * - settling after MOD 0 to 31, data held, to 2% of the final die current (ns) (codestep_up_settle)
     - at most 1000
     - 624.726
     - ff_hot (546.94 to 624.73)
     - extracted core
   * - settling after MOD 31 to 0, data held, to 2% of the final die current (ns) (codestep_down_settle)
     - at most 1000
     - 2.2277
     - ss_hot (1.6391 to 2.2277)
     - extracted core
   * - core power at MOD 0 (mW) (power_mod0)
     - at most 45
     - 44.31937
     - tt
     - extracted core
   * - forced high against the held level (% of modulation) (force_high)
     - at least -2, at most 2
     - -0.0167737
     - ff_hot (-0.016774 to -0.00029232)
     - extracted core
   * - forced low against the held level (% of modulation) (force_low)
     - at least -2, at most 2
     - -0.0639208
     - ss_hot (-0.063921 to 0.001997)
     - extracted core
   * - feedthrough while forced (% of modulation) (force_feedthrough)
     - at most 2
     - 0.03721769
     - ff_hot (0.021471 to 0.037218)
     - extracted core
   * - forced high through the register (% of modulation) (cosim_force_high)
     - at least -2, at most 2
     - 0.02092
     - tt
     - extracted core, register in d_cosim
   * - forced low through the register (% of modulation) (cosim_force_low)
     - at least -2, at most 2
     - -0.01222
     - tt
     - extracted core, register in d_cosim
   * - feedthrough, forced through the register (%) (cosim_force_feedthrough)
     - at most 2
     - 0.2011
     - tt
     - extracted core, register in d_cosim
   * - PE_OFF through the register, overshoot change (points) (cosim_pulse_gain)
     - at least 5
     - 6.44
     - tt
     - extracted core, register in d_cosim
   * - ATEST with REP_EN through the register (%) (cosim_replica)
     - at least -5, at most 5
     - 0.302
     - tt
     - extracted core, register in d_cosim
   * - ATEST with REP_EN low (uA) (cosim_replica_off)
     - at least -0.5, at most 0.5
     - 2.865e-05
     - tt
     - extracted core, register in d_cosim
   * - short-pattern jitter, each of 10 mismatch samples (ps) (jitter_mismatch)
     - at most 30
     - 23.19
     - tt sample 8 (15.06 to 23.19)
     - extracted core
   * - replica error, each of 30 mismatch samples (%) (replica_mismatch)
     - at least -5, at most 5
     - 3.04087
     - tt sample 14 (-1.4572 to 3.0409)
     - extracted core

The drawn core has its own configuration, ``signoff/ldd_core.toml``: zero
errors in the kit's KLayout DRC deck and in Magic's full rules for
ldd_switch, ldd_pulse and ldd_core, LVS matched for all three, and the
coupling from P to OUTP against PN to OUTN (MIM and extracted wiring)
equal to 0.00% (coupling_balance, at most 1%). That run ended
SIGNOFF PASS. The run of ``signoff/ldd.toml`` ended SIGNOFF OPEN, because
two rows miss and stand in ``signoff/pending``: the fall at ff_hot, timed on
every edge (93.78 ps against 90), and the pulse gain at ff_hot (4.29 points
against 5), with its recorded attempts. The list also holds the open items of
the project's own: the crossed corners (``doc/crossed.txt``), the ss and ff
code rows not yet swept per process, the 85 ps edge rows and the tail
referred to devices.

Each planted fault was caught in the same run:

======================================= ==================================== ======================
Fault (``tests/faults/``)               Slip                                 Caught by
======================================= ==================================== ======================
``swapped_data_pair.patch``             stage 1's data gates swapped         function_tt
``narrow_stage3_load.patch``            one stage-3 load resistor 0.6 um     eye_prbs15_model
                                        wide in place of 6 um
``update_from_spare_bits.patch``        update register loads bits 7 to 4    logic_bench
``short_coupler.patch`` (ldd_core)      one coupler drawn 1 um short         LVS
======================================= ==================================== ======================

The model against the transistors at each corner, from the same run
(bench ``model``):

.. list-table::
   :header-rows: 1

   * - corner
     - PRBS15 eye (%)
     - PRBS7 jitter, model (ps)
     - PRBS7 jitter, transistors (ps)
     - gap (ps)
     - rise, model and transistors (ps)
     - fall, model and transistors (ps)
     - PRBS15 CPU (s)
   * - tt
     - 95.32
     - 23.02
     - 24.11
     - 1.089
     - 70.76, 71.06
     - 76.82, 77.65
     - 37.5
   * - ss_hot
     - 94.38
     - 21.3
     - 23.17
     - 1.871
     - 88.07, 83.83
     - 82, 78.38
     - 34.3
   * - ss_cold
     - 94.3
     - 25.94
     - 27.5
     - 1.555
     - 71.3, 71.2
     - 69.77, 69.64
     - 38.6
   * - ff_cold
     - 97.25
     - 21
     - 22.61
     - 1.616
     - 70.66, 69.71
     - 76.6, 75.94
     - 42.8
   * - ff_hot
     - 92.59
     - 14.35
     - 15.04
     - 0.6918
     - 75.06, 75.26
     - 92.31, 93.78
     - 43.2

In the CI run on cb07991 a PRBS15 run of the model took 33 to 42 s of CPU on one thread, and a
transistor PRBS7 run 179 to 191 s, with every core of the machine busy. At
every corner the model's parameters were read from its own block runs, and
no slow settling over 0.2% of the modulation was found after the 20-bit
runs, so k was 0.

Curves
------

Each picture comes from the make target named in its caption, which reruns
its transistor simulations through ``signoff sim`` on
``benches/datasheet.toml``. That configuration includes the sign-off
configuration, so its models, corners, extracted core and cell netlists are
those of the results above. The pictures were drawn on commit 3459362,
whose circuit is the one signed off here. Its data sources rounded the
input edges to 48 ps after the first 10 ns (Data edges of 48 ps, in the
design failures).

.. image:: eyes.png

The laser-die current with PRBS7 at MOD 31 and each corner's codes
(``make plot-eyes``). No bit is in error at any corner.

.. image:: modulation.png
   :width: 49%
.. image:: delay.png
   :width: 49%

Left, the settled modulation against MOD (``make plot-modulation``), 30.79
to 31.06 mApp at MOD 31. Right, the start of D after the data input against DLY
(``make plot-delay``), which spans 130.4 ps (ff_cold) to 178.6 ps
(ss_hot).

.. image:: overshoot.png
   :width: 49%
.. image:: replica.png
   :width: 49%

Left, the overshoot of one edge each way against PEA at each corner's DLY,
with the level of PE_OFF dashed (``make plot-overshoot``). PEA 0 gives the
PE_OFF level exactly. Right, the replica current on ATEST against one
hundredth of the modulation (``make plot-replica`` on 3459362). That picture
predates the replica's low-bit units and shows the old replica reading low
below MOD 4, by up to 14.1% at MOD 1 (ss_cold). With the low-bit units the
swing bench judges every code from 1 to 31 and reads -0.47 to +1.77% over
the corners and crossings; ``make plot-replica`` has not been rerun.

.. image:: power.png
   :width: 49%

Core power from VDD against MOD at tt with DLY and PEA at 7
(``make plot-power``). It stays at 44.31 to 44.32 mW, because a bit that is
off draws nothing and the current of a bit that is on flows from the laser
rail.

Pulse codes
-----------

A part is trimmed once, at 27 C, so the delay and amplitude codes belong to
the process: every corner and crossing of a process runs that process's row
of ``benches/pe_codes.csv``. ``make sweep`` chooses each row against all the
corners and crossings of its process at once, on a committed circuit. At
every corner it runs one laser edge each way with the pulse off and for
every pair of codes. A pair is eligible where, at every corner of the
process, DLY lies strictly inside its range, PEA is above 0, and the
overshoot lies within 0.5 point of the lowest of DLY - 1, DLY and DLY + 1.
The three eligible pairs with the lowest worst overshoot then run PRBS7 at
every corner, and the best pair with no bit error, jitter at most 30 ps and
edges at most 90 ps becomes the row. Its record in ``doc/sweeps/`` holds
every run, the chosen pair and its neighbours.

======= === === ==========================================================
Process DLY PEA Source
======= === === ==========================================================
tt      2   7   ``make sweep`` stages at tt on 96d3939: overshoot 18.3%
                (24.6% with the pulse off), PRBS7 jitter 24.1 ps
ss      1   7   not yet swept per process: the codes that the per-corner
                sweep of 666011c chose at ss_hot and at ss_cold
ff      3   7   not yet swept per process: the codes that the per-corner
                sweep of 666011c chose at ff_cold (ff_hot's were DLY 4)
======= === === ==========================================================

The ss and ff rows were not swept per process, because the predriver and
the pulse stage are being redesigned for the fall at fast and hot and for the
pulse gain, which will move the best codes. ``doc/sweeps/ss_hot.csv`` to
``ff_hot.csv`` are the per-corner records of 666011c that they come from.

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
scheme. Its copies of bits 2 to 4 are 1/100 of the bits, but a 1/100 copy of
bits 0 and 1 would fall in a narrower model bin than the bits and read up to
15% low, so those two are one and two 7.2/3.6 units on a gate of their own,
set by ten such units carrying a 100 uA copy of the reference device. That
branch draws 0.2 mA from VDD while REP_EN is high. The tails of the predriver, delay line and pulse stage run from a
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

In ``.ci/run`` on cb07991 the testbench found no mismatch and no unknown
output, and the flow gave no violation, 12.78 ns of setup slack and
0.248 ns of hold slack (results table). A run of
``signoff sim signoff/ldd.toml flow`` on 8f26858 gave the same figures and
showed where they fall: the setup slack at the slow corner (14.804 ns at the
fast one) and the hold slack at the fast corner (0.351 ns at the slow one).
There the flow took 109 s, and the routed block has 42 cells with
650.6 um2 of cell area, besides 30 tap cells.

Test pins on transistors
~~~~~~~~~~~~~~~~~~~~~~~~

The bench ``cosim`` (``benches/cosim.tcl``) runs the whole macro on
transistors at tt with the register in the loop. It compiles
``rtl/ldd_treg.sv`` with Icarus into its run folder, and ngspice runs the
register inside the d_cosim code model (``simulation="ivlng"``). TCK, RST_N,
SHIFT, UPDATE and SDI come from PWL sources through analog-to-digital bridges
with a single threshold at VDD/2. FORCE_EN, FORCE_VAL, PE_OFF and REP_EN
leave through digital-to-analog bridges with 100 ps edges and the harness's
1 kohm. TCK runs at 1 GHz, and the data are held while the register shifts.
In every measured window the bench checks that the four pins stand at the
levels the register was given, and fails otherwise.

After reset the data give one edge each way at MOD 31 and the corner's
pulse codes, then hold each level for 10 ns. The register then forces the
current high and then low while the data toggle, turns the pulse stage off
for one edge each way, and finally sets REP_EN with PE_OFF low again.
Turning the pulse stage off dips the laser current by 1.7 mA for about
2 ns. The REP_EN command, which also clears PE_OFF, lifts it by 0.9 mA,
and the lift decays over about 10 ns. REP_EN connects the replica's gates
to the bits' bias line VBD, which dips by about 1.2 mV and takes about a
microsecond to recover. The replica's two low-bit units follow REP_EN more
slowly than its other bits, so the bench reads ATEST 1.5 us after the update.

.. image:: test_pins.png

The picture comes from ``make cosim-png`` on commit 16ad8e3. The figures
of the cosim rows are in the results table.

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
