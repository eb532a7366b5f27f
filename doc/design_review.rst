Design review
=============

The plan was reviewed against the specification before design work, by
reviewers who had no part in it and who worked each case by hand from the plan
and the kit's model cards. The table keeps each fault, its severity, the change
to the plan and the bench or run that covers it. A second reading of the plan
added the cases S1 to S5, which were then run on the first-cut circuit where
a circuit existed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At tt with MOD 31 and PEA 7 a 0.4 pF coupler swung by 0.3 to 0.45 V
       injects 0.13 to 0.18 pC per edge, where 0.6 to 0.9 pC would cancel the
       ring, and a doublet that starts at the edge acts in quadrature to it.
     - breaks the function
     - Couplers of 1.5 pF with load resistors near the loop impedance act as
       an RC snubber, and the pulse (tail up to 8 mA) adds charge in the
       phase that the tt sweep finds for the delay code and polarity.
     - ring bench (overshoot with and without the pulse), prbs7 at every
       corner, the sweep record
   * - R2
     - At ss_cold and ff_cold (VLD 3.0 V, -40 C) the undamped pad rings by
       about 1 V on a rising laser current and dips to 0.4 to 0.65 V, below
       the stack's compliance, so the switch current sags on rising edges only.
     - breaks the function
     - The stack must carry the full current down to the dip of the damped
       design with the off side still off. The model must carry the limit.
     - ring bench (pad minimum, ring_sag), bias bench, and the model bench,
       whose switch current falls with the pad as the stack's measured
       current does (model_dj_agreement)
   * - R3
     - A bulk-at-ground cascode at ss_cold has a threshold of 1.17 to 1.25 V,
       so a VCAS of 2.2 V leaves too little overdrive, and at ff_hot the
       switch drain falls under the tail.
     - breaks the function
     - VCAS is raised to about 2.7 V and made from VLD inside ldd_switch;
       the cascode is 1 mm wide and its capacitance is counted in the ring.
     - bias bench (VCAS, drains, thin-oxide stress at VLD 3.0 and 3.6 V)
   * - R4
     - At ss_cold with resistors high a 0.3 V common-mode drop leaves the
       tail at 0.29 V, under the 0.3 V the DAC bits need.
     - degrades margin
     - The stage-3 common-mode drop is cut to 0.2 V at most.
     - bias bench (tail voltage at every corner)
   * - R5
     - A 1.2% sigma of full scale gives a 3-sigma error of up to 4.4%, and a
       reference diode at 0.75 V against bits at 0.45 V adds a few percent
       through channel-length modulation.
     - breaks fullscale_error_mc
     - Sigma budget 0.8%; one wide reference device; reference drain held at
       the tail voltage.
     - fullscale bench, 30 samples; swing bench
   * - R6
     - A MOD 15 to 16 step switches the 16 mA bit's gate onto the shared
       bias line, pulls it under threshold, and every tail stops for about
       80 bits while IREF recharges it.
     - breaks the function at each code change
     - The bits get their own bias line VBD, decoupled by ten times the
       largest bit gate, and the other tails a separate line VBN.
     - codestep bench (VBN excursion, settling of the modulation)
   * - R7
     - Seven steps of at most 25 ps span 175 ps, while the tuned span moves
       by +-20% with R times C, so no single line spans 120 to 260 ps at
       every corner.
     - breaks the function
     - A fixed offset plus a tuned span, covering 120 to 260 ps at every
       corner in steps of at most 30 ps.
     - delay bench (window for every code at every corner)
   * - R8
     - With VCAS at 2.2 V at ff_cold the switch enters triode and the
       off-side gate comes within tens of millivolts of turning on.
     - degrades margin
     - Covered by the R3 and R4 fixes; the off-side margin is printed.
     - bias bench (off-side margin at every corner)
   * - S1
     - The binding rows are read on the schematic, while the specification
       reads them on the extracted core. A routed core with 0.2 pF more at
       OUTP would move jitter without failing any row.
     - breaks sign-off once the core is drawn
     - ldd_core is drawn and has its own configuration of kind analog (DRC,
       LVS), and every whole-circuit bench simulates its extracted netlist.
     - ``signoff run signoff/ldd_core.toml``; every bench of
       ``signoff/ldd.toml`` on the extracted core
   * - S2
     - Through the coupler, the ring drives the pulse stage's load node
       above VDD (about 2.4 V at ff_cold), so pulse devices whose drains sit
       on it would see more than 1.98 V.
     - breaks the thin-oxide limit
     - Thick-oxide cascodes sit between the pulse pairs and the coupler
       nodes.
     - ring bench (largest thin-oxide voltage in the pulse stage, with the
       pulse off and on)
   * - S3
     - A divider from VLD that gives 2.6 V at 3.0 V gives 3.12 V at 3.6 V,
       and the off-side switch drain then overstresses the thin-oxide pair.
     - breaks the thin-oxide limit
     - VCAS is VDD plus the gate-source voltage of a low-density thick-oxide
       diode fed from VLD, so the cascode's threshold cancels and VLD hardly
       matters, and a small bleed on each switch drain keeps the off side
       from floating up. VCAS still leaves the 2.6 to 2.8 V window at ss_hot
       and ff_cold while the thin-oxide limit holds.
     - bias bench at VLD 3.0 and 3.6 V at every corner
   * - S4
     - Nothing measures that both outputs see equal coupling capacitance; a
       longer PN route could add 100 fF unseen.
     - breaks a requirement once the core is drawn
     - The drawn core has a row comparing the extracted P to OUTP and PN to
       OUTN capacitance.
     - coupling_balance in ``signoff/ldd_core.toml``
   * - S5
     - Forcing the data is never run on the analog macro, so swapped force
       outputs or data feedthrough would pass every bench.
     - breaks the production test
     - The swing bench sets FORCE_EN with FORCE_VAL 0 and 1 while the data
       toggle, and the cosim bench sets every test pin through the test
       register in d_cosim.
     - swing bench (forced levels and ripple at every corner); cosim bench
       at tt (cosim rows)

Review of the first cut
-----------------------

The first cut was run again on a clean clone and read as netlists and
waveforms (the sign-off run, the ring at tt with and without the pulse, the
stack's node voltages at ss_cold and ff_cold, power at MOD 0 and ``make eye``
on a fresh clone). The plan was then revised, and the revision was read in
its turn (D1 to D5).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - Every signed-off run used PEA 0, which is the circuit of PE_OFF. At full
       amplitude the overshoot moved by -0.40 to +0.28 points and stayed at 30
       to 42%. At tt the pulse window ran from 115 ps before the laser
       current's mid-level crossing to 70 ps after it, while the overshoot
       peaks 160 ps after it, and the coupler aided the edge.
     - breaks the function the IP rests on
     - DLY sets the pulse's start through tuned cells, fixed cells set its
       width, the pulse opposes the overshoot, a separate snubber damps the
       rest, and the sweep scores overshoot.
     - ring bench at the corner's codes (ring_overshoot, ring_pulse_gain);
       sweep records at every corner
   * - C2
     - ff_cold with VLD 3.0 V: tail 0.80 V, VCAS 2.92 V and switch drain
       1.20 V under a 1.34 V pad, so the cascode had 0.14 V settled and none
       at the dip. The fast corners gave the slowest edges (fall 86.1 ps at
       ff_hot).
     - breaks compliance, leaves 4 ps on the edge rows
     - The tail is held near 0.4 V through the predriver's high level, and
       VCAS comes from a replica of the on-side stack.
     - bias bench (tail window, cascode and switch margins at VLD 3.0 and
       3.6 V); ring bench (ring_sag)
   * - C3
     - Bits that were off dumped their current into VDD, so core power was
       38.75 mW at MOD 31 but 95.3 mW at MOD 0.
     - breaks the intent of the power row
     - An off bit carries no current. Every gate stays on VBD and each bit
       is switched in its drain.
     - power bench at MOD 0 (power_mod0); codestep bench
   * - C4
     - The ring bench ran DLY 4 and PEA 7 at every corner instead of the
       corner's codes, and printed no current sag.
     - hid C1 and C2
     - The ring bench reads the corner's codes from the committed table and
       prints the stack's channel-current sag.
     - ring bench
   * - C5
     - The sweep was stale (18.7 ps in its record against 21.8 ps signed off
       at the same codes), built its own model header and scored jitter
       alone, which cannot choose a pulse that damps.
     - hid C1
     - The sweep is a bench of the sign-off configuration run by ``make
       sweep`` at every corner through the sign-off models, scores overshoot
       with the jitter under 30 ps, and its record is committed with the
       table.
     - sweep records; prbs7 and ring at the recorded codes
   * - C6
     - ``make eye`` failed on a fresh machine because nothing installed
       gnuplot, and the README called ``make check`` the main job.
     - a user's first command fails
     - ``make eye`` is the main job and ``make check`` the tests; both
       install the packages they use.
     - both commands on a fresh clone with an empty HOME
   * - C7
     - Only GP and GN carried a wire load (20 fF each); TAIL, D, DD and the
       bias lines carried none.
     - degrades the edge and delay figures
     - Estimates from a floorplan sketch on every net between blocks that
       stays schematic; inside the drawn core, the extracted layout.
     - the netlists; the floorplan note (``doc/floorplan.rst``); every
       whole-circuit bench on the extracted core

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - One resistor cannot be both snubber and pulse load. At tt the share of
       the pulse current that reaches the coupler at 1 to 2 GHz is 0.44 to
       0.68 at 50 ohm and 0.84 to 0.89 at 200 ohm, while the loop's damping
       ratio falls from 0.54 to 0.23. Stage 3 draws 8 mA, not the 6 mA of the
       first power table.
     - breaks the overshoot rows or the power row
     - A separate series-RC snubber of about 50 ohm on each output and a
       pulse load of about 100 ohm, at least 4 mA per pair, inside 45 mW.
     - ring bench; power bench; prbs7 edges
   * - D2
     - With gate-switched bits a MOD 15 to 16 step drops VBD by 1/11 and
       every bit that is on to about 55% for about 0.5 us. With drain
       switching a 0 to 31 step still kicks VBD by about 20 mV.
     - breaks the function at a code change
     - Gates stay on VBD and each bit is switched in its drain with no dump.
       The code-step bench adds 0 to 31 and 31 to 0 with data held.
     - codestep bench (codestep_up_settle, codestep_down_settle)
   * - D3
     - One slow fixed cell of 200 ps has edges of 400 to 500 ps, so after an
       isolated bit the window shrinks to 105 to 117 ps and the DD pair
       switches only halfway.
     - breaks the pulse on isolated bits, adds jitter
     - DD - D of 100 to 200 ps from short fixed cells of at most about 50 ps.
     - delay bench (width after an isolated bit and after a long run)
   * - D4
     - The ring drives the pulse stage's drains 0.45 to 0.55 V above VDD.
     - breaks the thin-oxide limit
     - The pulse pairs hang under g5v0d10v5 cascodes, as in the first cut.
     - ring bench (ring_pulse_thin_oxide with PE_OFF, the corner's codes and
       PEA 7)
   * - D5
     - At ff_cold with VLD 3.0 V a 0.5 V tail leaves the switch and cascode
       too little at the dip (about 6% sag), and at each crossing the tail
       falls by about 0.2 V, so a 0.35 V tail starves the bits mid-edge.
     - breaks the sag row, degrades margin
     - Tail held at about 0.4 V within 0.05 V, and the bits kept saturated
       through the crossing.
     - bias bench (tail window, bit margin at the edge); ring bench
       (ring_sag at ff_cold and ss_cold)

Review of the drawn core and of the second-phase plan
-----------------------------------------------------

The landed design (every locked row met at the five corners with ldd_core
extracted) was run again on a clean clone and its benches read for where
their figures come from. A further review worked cases through the plan of
the second phase from the kit's model cards and the landed figures. The
entries below are those of that work that the operating range and power-up
cover; the model's parameters are listed with their own work.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - With the codes set, bits that are on are overdriven while the bias
       comes up, nearly doubling the laser current.
     - can destroy the laser
     - MOD held at 0 during power-up until a bias-ready block is built.
     - ``signoff/pending`` (power-up)
   * - L2
     - The fall was timed on the edge after the longest run. Timed on every
       edge, the falls after isolated ones at ff_hot take 92.3 to 92.6 ps,
       and a single fall at ff, 105 C, 1.62 V 93.2 ps. The native follower's
       replica never sees the follower's 0.24 V drain-source drop, stage 3's
       swing and the tail follow the resistor corner, and the pulse adds
       about 2.4 ps to the fall.
     - breaks a locked row
     - Every edge of the judged period is timed and the slowest reported.
       The follower's replica sits at the follower's own drain-source
       voltage, and the swing and the tail no longer follow the poly
       resistance against the transistors.
     - prbs7 (rise_20_80, fall_20_80, edges_85 at the five corners);
       ``make crossed``; the measurement's tests
   * - L3
     - Each corner ran codes swept at that corner, but a part is trimmed
       once at room temperature. At ff_hot, ff_cold's codes gave a 91.3 ps
       fall. The table was swept on uncommitted changes, and two rows printed
       the table, not a simulation.
     - breaks the fall row in use
     - One code row per process, chosen by ``make sweep`` against every
       corner and crossing of the process on a committed circuit. The ring
       bench runs DLY - 1 and DLY + 1 beside the table's DLY.
     - ring bench (ring_dly_best, ring_dly_inside, ring_pea_on); the sweep
       records in ``doc/sweeps``
   * - L4
     - The tail level rests on a 1.3 by 0.15 um replica (3 sigma about
       23 mV against 14 mV of margin at ss_cold) and a poly resistor, and it
       leaves its window at all four crossings (0.329 to 0.532 V).
     - breaks the tail rows on part of the parts and at the crossings
     - Tail referred to devices, with a replica drawn for 3 sigma under
       10 mV.
     - bias bench with 30 mismatch samples at tt; ``make crossed``
   * - L5
     - The replica rows judged MOD 4, 16 and 31. At MOD 1 the replica read
       5.8 to 14.1% low, at MOD 3 10.4% low at ss_cold.
     - breaks the replica row below MOD 4
     - Replica bits sized so that every code holds.
     - swing bench at every code from 1 to 31
   * - L7
     - The bias, swing and code-step decks ran DLY 3 and PEA 4, the finger
       merge dropped any parameter it did not know, and a stray Tcl error
       file was committed.
     - degrades trust
     - The decks run the process's codes, the merge fails on an unknown
       parameter, and the file is gone.
     - the decks' printed codes; the merge's tests
   * - P4
     - The pulse saturates: at ff_hot PEA 5 to 7 gains 0.3 point and PEA 6
       to 7 0.04 point, and at the crossings the pulse must take 38 to 41% of
       the ring off where it takes 22 to 26%.
     - breaks the pulse-gain and overshoot rows
     - The cause is found and removed before the pulse is scaled, and the
       snubber leaves at most about 26% at the crossings.
     - ring bench at every corner; ``make crossed``; power bench
   * - P5
     - A start-up bench, rows at MOD 8 and 16 by PRBS7 and the loop's
       settling would add about 40 minutes to a CI of 23 to 29.
     - breaks the 30-minute aim
     - Each new bench is sized against CI time before it is written; the
       long runs are make targets.
     - the CI time of a clean clone

Status
------

In ``.ci/run`` on cb07991 every row that covers R1 to R8, S1 to S5, C1 to C7
and D1 to D5 is met at the five corners, with the core simulated as its
extracted layout, except the pulse gain of C1 at ff_hot (3.97 points against
5), which stands in ``signoff/pending`` with its three attempts. C6 is run as
``make eye`` and ``make check`` in a fresh clone with an empty HOME. The
model bench covers the compliance part of R2 at every corner.

In ``.ci/run`` on 22eedc0 the entries of the second review stand as
follows. L5 and L7 are covered and met: the swing bench judges every code
from 1 to 31 (worst +1.36% at ff_hot, and -0.47 to +1.77% over the
corners and crossings in the swing runs on the low-bit units), the bias,
swing and code-step decks run the process's codes, and the finger merge
fails on a parameter it would drop. L3 is covered by the ring bench at
DLY - 1, DLY and DLY + 1, met at every corner, but only the tt row of the
code table has been chosen by the per-process sweep. L2 is measured on every
edge and open: the fall at ff_hot is 93.78 ps. L4 is open, with no tail
mismatch row yet. P4 is open after three further attempts on copies of the
extracted netlist (``doc/failures.rst``, Pulse saturates on its headroom),
and the crossed corners have not been rerun at the process codes. For P5,
that run took 2809 s (46.8 min) on 8 cores while sharing the machine with two design
runs.
