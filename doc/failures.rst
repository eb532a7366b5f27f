Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause
and the fix. Block failures were found in the block testbenches under
``benches/blocks``, the others in the benches of the sign-off configuration.

Output switch and predriver
---------------------------

Asymmetric switch edge (39 and 67 ps)
   The edge was read from the switch pair's drain current, which includes the
   charging of the 1.45 pF drain node. It is now read from the cascode's
   channel current.

Stage 3 only partly switched
   A 64 um stage-3 pair on a 0.46 V stage-2 swing left the switch gates at
   0.59 V of swing with a slow edge. Stage 2 was raised to 240 ohm (0.6 V) and
   the stage-3 pair to 96 um. A 48 um pair gave only 0.51 V.

Tail mirrors 3% high
   Tail fingers 10 um wide against the 4 um reference finger ran 3% high.
   Fingers of 4 um leave about 2%.

Tail under the bits' 0.3 V at ss_cold
   A 300 um switch pair left the tail at 0.27 V. The pair is 400 um wide,
   which gives 0.34 to 0.35 V.

Off-side drain floating above VDD
   With VCAS referred to VDD, the off cascode carries almost no current and
   its source floats up towards VCAS less a subthreshold drop. A 10.9 kohm
   bleed on each switch drain keeps the off cascode at about ten times the
   current density of the VCAS diode, so the off drain stays under VDD.

Benchmark windows on the wrong bits
   The switch testbench first read its levels during other bits and gave
   0.25 mA of modulation. The windows were moved onto the settled bits.

Tail and cascode gate following VDD
   With the stage-3 high level at VDD less 0.16 V and VCAS at VDD plus a
   thick-oxide diode, the tail ran from 0.37 V (ss_hot) to 0.80 V (ff_cold)
   and the cascode kept 0.14 V at ff_cold. Stage 3 now hangs from a native
   follower whose gate comes from a replica of the on switch device over a
   resistor at 100 uA, and VCAS comes from a cascode replica on top of
   followers of the switch gates, so neither follows VDD.

Diode replica of the switch device
   A diode-connected replica sits at a drain-source voltage near 1 V while
   the switch runs at 0.3 to 0.5 V. The L=0.15 device's DIBL made the switch
   need 0.05 to 0.09 V more gate than its replica. A resistor now drops the
   replica's drain to about the switch's drain level.

Native follower in triode at 1.62 V
   At 5 uA/um the follower had 0.1 V of drain-source voltage at ss and left
   the tail 0.02 V lower than at tt. At 2.5 uA/um (2.9 mm) it stays closer to
   its replica, which runs at the same density.

Tail follows the laser rail (open in part)
   The replica currents come from VLD. The PMOS mirror that feeds the
   follower's gate moved the tail by 0.015 V between VLD 3.0 and 3.6 V at
   L=2 and about half that at L=4. The VCAS replica's current comes through
   a resistor from VLD, so the switch drain rises about 0.2 V with the rail
   and DIBL lifts the tail by another 0.02 V. Wider and longer cascode
   replicas gave the same spread, so the margins are set at VLD 3.0 V.

Predriver over its 11 mA
   With the VBN copy corrected every tail runs at its nominal unit, and the
   predriver drew 11.7 mA. Stage 3 runs 72 units (7.2 mA) into 97 ohm, which
   keeps the 0.7 V swing, and the predriver draws 10.96 mA at tt.

Off side conducting at ff_hot (open)
   The duty-cycle offset leaves stage 3's off device 0.13 V nearer its
   threshold in one data state, and at ff_hot it leaks enough to pull that
   state's high level and the tail down by 0.05 V. The off switch device then
   keeps 0.145 V under its threshold and passes about 0.6 mA, the laser's low
   level reads 20.7 mA, and the PRBS7 fall takes 88.4 ps against 90 ps.

Modulation DAC
--------------

16 mA bit has no model bin
   One 3360 um device found no valid model, because the kit's bins stop at
   1010 um without the hsa behaviour. The 8 and 16 mA bits are separate
   960 um instances, each with its own mismatch draw.

Reference mismatch too large
   The 21 by 0.8 um reference gave a sigma of 0.9 to 0.95% (gm/Id of 10.9 at
   100 uA). A 24 by 1.2 um reference gives 0.69%.

Diode reference against the bits' drain voltage
   A plain diode reference at 0.765 V against bits at 0.49 V left the 4 mA
   bit 3.3% low. The reference is diode-connected through a replica of the
   switch device, so its drain sits at the tail voltage.

Reference replica at exactly 1/310
   At 1.03 um the replica switch held the reference drain 90 mV under the
   tail and full scale read 1% high. It is 1.5 um wide.

Code step starved the tail
   A 5 kohm link between the reference and VBD let the tail fall to 0.2 mA on
   a code step and stay 30% low after 2 us. The link is 200 ohm, and the VBN
   copy has its own 200 kohm and 20 pF low pass.

Mismatch runs all alike
   ``mc_source`` re-applies ``.option seed``, so every sample was the same.
   Each sample is seeded by ``setseed`` before ``mc_source``.

Code step settled in microseconds
   With gate-switched bits, a MOD 15 to 16 step shared the 16 mA bit's 27 pF
   gate with the 290 pF VBD decoupling, VBD dipped by 1/11, and the tail took
   1.4 to 4.7 us to come within 1% through the 100 uA reference. Every bit's
   gate now stays on VBD and a switch pair steers its drain current to TAIL
   or to a dump at VDD. The tail settles to 2% within 0.5 to 1 ns at every
   corner in the block testbench. At code 0 the dump draws 31 mA from VDD,
   which the power row (read at code 31) does not see.

Slow settling that was the integrator
   A 31 to 1 step showed a 5% error for 100 ns. Under trapezoidal
   integration the charge of the off steering switches rang (a -46 uA drain
   current at zero gate-source voltage). The DAC testbench runs gear
   integration.

1% settling at ff_cold (open)
   A 1 to 31 step takes 31 to 36 ns to come within 1% at ff_cold, while 2%
   takes 0.5 ns. VBD recovering from its 1.1% drain-step kick through the
   reference is the likely cause; it was not confirmed.

Dump into VDD at code 0
   Steering each bit to TAIL or to a dump at VDD drew 31 mA from VDD at code
   0, 95.3 mW in all. The dump switches are gone, so an off bit's drain falls
   to ground and the bit carries nothing. The replica follows the same
   scheme. Core power is 41.9 mW at code 0 and at code 31.

VBN copy starved at 1.62 V
   The 8 um PMOS diode of the VBN copy needed about 1.6 V at ss and -40 C,
   which left the copy device 0.07 V of drain and every VBN tail at 58% of
   its unit. At tt the tails ran 8% low. The diode and its mirror are 32 um
   wide, and every tail now runs at its unit.

Bits out of saturation in the crossing at ss_hot
   The tail dips by about 0.12 V while both switch gates sit at mid-swing.
   With the steering switches at 25 um per mA the bits lost their margin at
   ss_hot (-3 mV). At 50 um per mA they keep 20 mV or more at every corner.

Spike at a bit's turn-on
   An off bit's drain sits at ground. With fast drivers a bit that turned on
   charged its drain node (about 1 pC) from the tail within 50 ps, which put a
   19 mA spike into the laser at MOD 15 to 16 and threw off the settling
   judgement. The pull-ups of the last driver stage are weak, so a bit turns
   on over about 1 ns. At L=1 they took over 3 ns, and the 16 mA bit came on
   so long after the lower bits went off that MOD 15 to 16 missed its 10 ns.

Delay line and pulse stage
--------------------------

Pulse pairs steered only 71/29
   With the cascode gates at VDD the pulse pairs' drains sit near 0.5 V. With
   D and DD high at VDD their common source sat above those drains. Every
   delay cell hangs its loads from a 400 ohm common-mode resistor, so D and
   DD sit 0.3 V under VDD and the tails steer 95 to 99%.

ngspice stopped at ff and 105 C
   nfet_01v8 at L=0.15 with W of 6 or 7 um and nf=2 selects a model bin whose
   mobility goes negative there. Every size was checked by an operating point
   at tt, ss and ff and at -40, 27 and 105 C, and those sizes are avoided.

Load resistors far too large
   res_high_po at 1.41 um width has about 280 ohm of end resistance, so a
   short resistor gave about 700 ohm instead of 400. The loads use the 2.85 um
   width, whose resistance was fitted as 143 + 113.9 L ohm.

Convex delay curve
   One latch split shared by the four tuned cells gave steps of 12 to 41 ps.
   Each DLY bit now drives its own cells, so the steps add.

Last cell's weight not binary
   The cell that drives the pulse pairs is about three times as slow as an
   inner cell. It first gave a 1.8 ps step at code 3 to 4, then a 38 ps step.
   A second segment, trimmed to 3.15 um, sets its weight at tt. The weight
   still moves with temperature, so the window is not monotonic at ff_hot and
   steps over 30 ps at ss_cold (open).

Delay range at every corner (open)
   Three further variants were run at ss_cold and ff_hot, and none improved on
   the cell above. DLY2 spread over the inner cells made code 4 fall 28 to
   58 ps under code 3, because the delay grows much faster than the current
   moved into the latch. Seven equal units laid out as 1-2-4 over the cells
   gave first units of 7 to 13 ps and second ones of 20 to 40 ps. Wider
   signal pairs raised the ff_hot step but also the ss_cold one (38.6 ps) and
   the offset. The measured spread explains it: the code-0 window at ss_hot
   is 1.58 times that at ff_cold, so the step may vary by at most 1.14 between
   the corners, while every latch-tuned variant varied by 1.4 to 1.7, with
   the poly resistance alone moving the swing by 1.30. The rows need a tuning
   element whose step does not follow the load resistance (taps blended by
   interpolation, or a current into a capacitance).

Whole circuit
-------------

Tails 14% low in the whole circuit
   The VBN copy of the reference sat under a series replica of the switch
   device, which went into triode and passed 86 uA instead of 100 uA. Every
   tail of the predriver, delay line and pulse stage ran 14% low, the
   stage-3 swing fell to 0.52 V, and at 1.62 V the off switch device leaked
   1.3 mA, so full scale read 8.5% low at tt. The copy now has no series
   replica and gives 100 uA.

Full scale short at 1.62 V
   With the tails restored, a 0.6 V stage-3 swing still left the off switch
   device 0.11 V under threshold at 1.62 V and full scale 2.6% low. Stage 3
   now runs 8 mA into 87.5 ohm (0.7 V) with a 128 um pair, which brings full
   scale to 0.04% under nominal and shortens the switch edge.

Jitter made of duty-cycle distortion
   Once the stronger stage 3 was in, PRBS7 jitter at ss_hot rose to 55 ps.
   Split by edge, the rising crossings clustered within 4 ps and the falling
   ones within 10 ps, 50 ps apart, so every one came out short. On single
   edges a one was 30 to 52 ps short at the laser over the corners, and 20 to
   41 ps of that was already in the switch device's own current, measured
   against the crossing of its gates. A 0.55 mA offset current on the
   negative output of stage 2 lengthens the ones again and brings the jitter
   to 13 to 19 ps at every corner.

Pulse too weak to move the ring
   At the tt codes the pulse stage changes the overshoot by under 1% of the
   modulation and the jitter by under 1 ps, with either coupler polarity and
   even with three times the pulse current. About half of the pulse current
   goes into the load resistor, so the couplers inject a few mA against a
   31 mA step. The overshoot (30 to 37%) is set by the snubber, and only a
   larger coupler moved it (2 pF gave 32%, 2.6 pF gave 28% at tt). The
   overshoot row stays open.

Benches and measurement
-----------------------

Waveform cut short
   ``option interp`` with a 0.5 ps step gave a die-current file that stopped
   at 16 ns of a 65 ns run. The benches write ngspice's own time points.

Code step judged on the ring
   Judging every bit after a code step against the new level read the ring
   of isolated ones (8.5 mA) as unsettled modulation, so the step never
   settled. The code-step bench now runs 000111 data and judges the last bit
   of each run, when the ring has died.

Device parameters lost on reset
   A ``save`` of a device parameter (the off switch threshold) does not
   survive ``reset``, so the second run of a loop measured nothing. The bias
   bench saves again after each reset.
