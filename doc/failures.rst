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

Off side conducting at ff_hot
   The duty-cycle offset leaves stage 3's off device 0.13 V nearer its
   threshold in one data state, and at ff_hot it leaks enough to pull that
   state's high level and the tail down by 0.05 V. The off switch device then
   keeps 0.145 V under its threshold and passes about 0.6 mA, the laser's low
   level reads 20.7 mA, and the PRBS7 fall takes 88.4 ps against 90 ps.
   Stage 2 now steers fully at ff and 105 C (see Stage 2 short of full steer
   at ff and 105 C), and the off margin at ff_hot is 0.29 V.

Tail level follows the poly resistance (open)
   The tail replica sets its level with a poly resistor at 100 uA, so the
   tail moves with the resistor corner against the transistor corner. The
   bias bench at the crossed corners of ``benches/crossed.toml`` gave 0.332 V
   with slow transistors and low resistors, 0.541 V with fast transistors and
   high resistors, and 0.466 V at ss, -40 C and 1.98 V, against 0.35 to
   0.45 V. The other bias rows held there. On the extracted core with RS at
   2.78 um (``doc/crossed.txt``, 02c806d) the same crossings give 0.329,
   0.532 and 0.458 V, and ff at 105 C and 1.62 V gives 0.345 V.

Crossed corners (open)
   ``make crossed`` on 02c806d ran the bias, swing, delay, ring and prbs7
   benches at the four crossings, each at the codes of its nearest locked
   corner (``doc/crossed.txt``). Besides the tail, the ring overshoot reached
   24.2% at ss, -40 C and 1.98 V and 24.0% with fast transistors and high
   resistors, the pulse gain fell to 3.9 points at ff, 105 C and 1.62 V and
   2.7 points with slow transistors and low resistors, the PRBS7 fall took
   92.3 ps at ff, 105 C and 1.62 V, and the jitter reached 34.3 ps with fast
   transistors and high resistors. Every other row held. None of the
   crossings was swept for its own codes, and none of the misses is mended.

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

Replica short at the lowest codes
   ``make plot-replica`` on 3459362 swept MOD 1 to 31 with REP_EN high. The
   replica rows then judged MOD 4, 16 and 31, where the error was under 1%,
   but at MOD 1 the replica read 9.4% low at tt and 5.8% (ff_hot) to 14.1%
   (ss_cold) low over the corners. The replicas of bits 0 and 1 were single
   fingers of 2.4 and 4.8 um at L=1.2, which the kit's models put in
   narrower width bins than the bits' 12 um fingers: at the bits' gate
   voltage the 2.4 um finger had a threshold of 0.588 V against 0.574 V and
   carried 10.3% less current at tt (6.9 to 15.0% over the corners, 3.5 to
   9.1% for the 4.8 um finger). No 1/100 copy at L=1.2 can share the bits'
   bin. Bits 0 and 1 are now copied by 7.2/3.6 units on a gate of their own,
   set by ten such units that carry a 100 uA copy of the reference device at
   VBD through an lvt PMOS mirror, with cascodes at VHI holding both drains
   at the same level. The swing bench now judges every code from 1 to 31 and
   gives -0.47% (ss_cold_1v98, MOD 4) to +1.77% (ff_hot_1v62, MOD 31) over
   the corners and crossings, and 30 mismatch samples at tt lie within
   -1.46% to +3.04%.

Replica devices that did not match
   A 9.6/4.8 device in the bits' width bin read 28 to 42% high over the
   corners, because the L=1.2 bits' threshold carries a rise that longer
   devices lack. Four 9.6/1.2 devices in series read 15.6% low at tt, with
   the lower ones in triode. The whole DAC in 2.4 um fingers made the ratio
   exact, but raised core power at tt from 44.319 to 44.448 mW and gave a
   MOD 1 sigma of 2.0% over 30 block samples. Without the cascodes, the
   copy's drain fell to 0.26 to 0.33 V at ss_cold and read 6 to 7% low.

Replica bench read the low level once
   Reading the held-low laser level once, at MOD 1, made the MOD 31 error at
   ff, 105 C, 1.62 V read +1.55% instead of +1.77%, because the off side's
   current raises the low level by 68 uA between MOD 16 and 31. The bench
   reads both levels at every code, from operating points with the data
   held high and low, which agree with the transient within 0.05 point at
   MOD 1, 2, 3, 16 and 31. It costs about 25% more CPU than the three
   transients it replaced.

DAC settling after 1 to 31 in the block testbench (open)
   The DAC block testbench takes 860 ns to come within 2% after a 1 to 31
   step, with the old and the new netlist alike, which does not agree with
   the 0.5 to 1 ns of ``Code step settled in microseconds`` above. The
   whole-circuit code-step bench judges 0 to 31 with data held (590 ns at
   tt) and 15 to 16 with data running (1.2 ns). Not looked into further.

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
   steps over 30 ps at ss_cold. The interpolated tap line below replaced this
   cell.

Delay range at every corner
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
   The latch-tuned line gave way to the interpolated tap line below.

Current-starved ramps slow at the cold slow corner
   A line of CML-to-CMOS converters and current-starved inverters, with MIM
   capacitors switched onto each ramp node, kept its code step within 6%
   between tt and ff_hot, because the ramp runs on a mirrored current and a
   swing that follows VDD. The CMOS gates around the ramps set the offset,
   though, and the pfet threshold near 1 V at -40 C left 1.62 V gates slow:
   D's code-0 delay was 450 ps at ff_hot and 870 ps at ss_cold. The line is
   CML throughout instead.

Span follows the tap spacing
   An interpolated line spans 1.75 tap spacings, and each spacing is an RC
   delay. With 2.85 um poly loads the spacing at ss_hot was 1.52 times that at
   ff_cold, which left 4% of margin on the span and 1% on the step. The
   2 kohm tap and mux loads use the 0.35 um poly, whose head resistance
   dominates at that value: it spreads 1.30 over the corners against 1.42 for
   the 2.85 um width, and the span now spreads 1.44.

S-shaped blend
   With 1 kohm mux loads the taps reached the blend with edges faster than
   the 90 ps spacing, and the middle code of each pair stepped 30.5 ps at
   ss_cold against 21 ps for the others. The muxes run 200 uA into 2 kohm, so
   the blend is close to linear, and the S1 share is trimmed to 364 uA
   against 187.5 uA for S0.

Unequal tap spacings
   T1 drives two mux inputs and the next tap cell while T2 drives one mux
   input, so the second spacing was 67 ps against 88 ps for the first at tt.
   A gate load on T2 (ldd_dload) brings them within a few picoseconds.

ngspice stopped at ff_cold
   A 5.3 um interpolator pair drawn as four fingers of 1.3 um at L=0.15 found
   a bin whose mobility goes negative at ff and -40 C. Pairs are drawn in
   fingers of about 5 um.

DD short of its swing after an isolated bit
   With one tap cell between D and the DD output cell, DD reached only 88% of
   its swing after an isolated bit at ss_hot. Two lighter cells (ldd_dwidth,
   about 35 ps each) give the same width and bring it to 92%.

Pulse starts late
   At tt D's code-0 crossing came 8 ps before the laser current's mid-level
   crossing, against about 30 ps for the best start, and code 7 came 146 ps
   after it. D passed a tap cell, a mux and the output cell, about 145 ps
   after TAPP. The first tap cell is gone and the predriver's stage 1 drives
   the early mux and the tap chain directly, which moves the whole range
   about 45 ps earlier (-64 to +97 ps at tt) and keeps the span and steps.

Tails low in the whole circuit
   In the whole circuit VBN sat 64 mV under a 100 uA diode at ss_cold, and
   every tail mirrored from it carried about 60% of its nominal current
   (about 70% at ss_hot, 93% at tt). D and DD then swung about 0.26 V at
   ss_cold instead of 0.45 V. The VBN copy in ldd_dac was starved at 1.62 V
   (see VBN copy starved at 1.62 V), and every tail now runs at its unit.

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

Duty-cycle offset too small after the stage-2 change
   With stage 2 at 3.5 mA and a 36 um pair, the 0.55 mA offset left the ones
   short again, and the short-pattern jitter reached 26.9 ps at tt and
   30.6 ps at ss_cold. The offset was stepped at tt, ss_cold and ff_hot:
   0.83 mA gave 15.7 and 17.7 ps but a 91.3 ps fall at ff_hot, and 1.1 mA a
   97 ps fall there. 0.69 mA gives 20 to 24 ps at every corner with an
   89.1 ps fall at ff_hot.

Pulse stage, couplers and snubbers
----------------------------------

The figures below come from single edges at MOD 31, with the pulse stage at
4 mA per pair into 100 ohm, 2.5 pF couplers and 120 ohm, 2.5 pF snubbers
unless an entry says otherwise.

Pulse aided the edge
   In the first cut, D high with DD low pulled P down, so on a rising laser
   current the coupler drew charge from the pad and sped the edge. The D pair
   now steers into XN and the DD pair into XP. The start of the pulse lifts P
   on a rising laser current and lowers it on a falling one, against the
   overshoot on both outputs.

Pulse current lost in the snubber
   The first cut's 50 ohm loads were both the snubber and the pulse load, and
   about half of the pulse current went into them. The loads are now 100 ohm
   and each output has its own series-RC snubber to VDD.

Pulse tails 10% low
   At 4 um per 100 uA the tails gave 3.6 mA per pair, because they sit at a
   lower drain voltage than the VBN diode. At 4.44 um per 100 uA they give
   4.0 mA per pair, and the stage draws 8.05 mA at PEA 7 (tt).

50 ohm snubber slowed the falling edge
   With 1.5 pF couplers and the pulse off at tt, a 50 ohm snubber with 1.5 pF
   left 28.7% overshoot and a 90.7 ps fall, and with 2.5 pF 21.2% and 99.2 ps.
   With 2.5 pF couplers, 120 ohm with 2.5 pF leaves 23.1% and an 85.9 ps fall,
   because the larger resistor loads the edge less while it still damps the
   hump. 120 ohm with 1.5 pF and 150 ohm with 2.5 pF gave a worse balance of
   overshoot and fall, so the snubber is 120 ohm and 2.5 pF.

Pulse started too early
   The committed delay line crosses D 114 to 148 ps ahead of the laser
   current's mid-level crossing, before the switch current's own crossing, so
   PEA 7 takes only 1.2 to 2.7 points off at DLY 4. DLY moves only DD there,
   and DLY 7 gives 18.5% at tt but a 95.2 ps fall. With D and DD taken from a chain of
   fixed cells (DD 150 to 250 ps after D), the overshoot is lowest with D
   crossing 30 ps ahead of the laser crossing at tt and ss_hot and at it at
   ff_cold, as the table shows (rising edge, MOD 31; a negative start is
   ahead of the laser crossing). A start near the laser crossing keeps the tt
   fall under 90 ps, so the delay line must centre its range between 30 ps
   ahead of the laser crossing and the crossing itself. The interpolated tap
   line does that (see Pulse starts late). The table was taken with the
   first cut's output stack and VBN copy.

   ======= ======== === ========= ========= =======
   corner  start    PEA overshoot PE_OFF    fall
   ======= ======== === ========= ========= =======
   tt      -64 ps   7   18.4%     23.1%     96.4 ps
   tt      -30 ps   7   17.1%     23.1%     93.2 ps
   tt      -31 ps   5   18.3%     23.1%     91.2 ps
   tt      -31 ps   3   20.2%     23.1%     88.8 ps
   tt      +3 ps    7   18.1%     23.1%     89.2 ps
   tt      +36 ps   7   19.4%     23.1%     86.7 ps
   ss_hot  -71 ps   7   12.4%     16.8%     98.9 ps
   ss_hot  -29 ps   7   12.7%     16.8%     96.4 ps
   ss_hot  -29 ps   5   13.3%     16.8%     95.1 ps
   ss_hot  +13 ps   7   13.3%     16.8%     93.5 ps
   ss_cold -21 ps   7   16.2%     19.7%     94.4 ps
   ss_cold +18 ps   7   16.8%     19.7%     92.1 ps
   ff_cold -24 ps   7   14.4%     19.0%     99.6 ps
   ff_cold +1 ps    7   14.1%     19.0%     96.7 ps
   ff_cold 0 ps     5   15.0%     19.0%     95.4 ps
   ff_cold +26 ps   7   14.5%     19.0%     94.3 ps
   ff_hot  -27 ps   7   13.1%     17.3%     118.5 ps
   ff_hot  +4 ps    7   13.6%     17.3%     115.2 ps
   ======= ======== === ========= ========= =======

Falling edge over 90 ps
   The snubber shows the switch current's slow end: at ff_hot the cascode's
   channel current falls from 8 to 1 mA over 250 ps as its source node
   charges. Without the snubber the ring carried the laser current through
   the 20% level early. With the committed delay line PRBS7 gives falls of
   91.5 ps at tt to 109.8 ps at ff_hot and a 90.4 ps rise at ff_cold, while
   its jitter fell to 4 to 19 ps. A lighter snubber only trades
   overshoot for fall (150 ohm gave 85.3 ps and 20.0% at tt). The two
   entries below found the cause in the predriver and gave the snubber's
   share of the damping to the cascodes.

Stage 2 short of full steer at ff and 105 C
   With the output stack referred to replicas, PRBS7 fell in 113 ps at
   ff_hot. The 0.4 V stage-1 swing left the 24 um stage-2 pair at only
   +-0.41 V there, and with the 0.55 mA offset stage 3 reached -0.46 V in the
   state that turns the laser side off against +0.60 V in the other, so the
   off switch device still carried 0.5 mA 300 ps after the edge and its
   current fell in 91 ps against a 53 ps rise. A 36 um pair on a 3.5 mA tail
   and 480 ohm stage-1 loads give stage 3 full steer in both states. At
   ff_hot with the pulse off (single edge) the pair and a 3 mA tail took the
   fall from 108 to 96 ps, the loads took 4 ps more and 3.5 mA another 4.5.

Cascodes narrower than 1 mm
   The cascode's size sets much of the overshoot: at ff_hot with the pulse
   off, a 250 ohm snubber and the replica at twice the cascode density,
   1000 um gave 26.7%, 500 um 21.0% and 400 um 18.3%. At 400 and 500 um the
   settled switch margin at ss_hot then fell to -0.01 V, and part of that
   damping was the stack near triode: with VCAS raised, 500 um gave 22.7%.
   The replica now runs at 2.6 times the cascode's current per square (0.5
   by 0.66 um) and RS is trimmed to keep the tail under 0.45 V; with 500 um
   cascodes a 150 ohm snubber then gives the first cut's overshoot or less
   and the fall under 90 ps.

A 300 um switch pair
   It lowered the overshoot and the fall at ff_hot (14.8%, 82 ps), but the
   stage-3 high level cannot rise enough at 1.62 V, so the tail fell to
   0.31 V at ss_hot and full scale to 29.7 mA. The pair stays at 400 um.

Speed-ups that did not move the fall
   At ff_hot the fall was set by the switch gate, not by the cascode's
   source node: a 20 um NMOS from VDD to each source node gated by the
   opposite switch gate never conducted, a gated PMOS pull-up made the fall
   1 ps slower, and a 700 um cascode alone left it at 108 ps. A larger
   stage-3 swing (20% more load or 8 mA) raised the overshoot by 6 points
   without shortening the fall, and diode clamps on the stage-3 loads did
   not clamp. A snubber switched by a thick device on the switch gates
   loaded the gates so much that the switch's own edge slowed by 16 ps.

Pulse slows the fall (open)
   The pulse lowers P on a falling laser current, so at any start it costs
   the fall 4.5 to 6 ps at ff_hot (single edge) for 0.5 to 2 points of
   overshoot there. A pull-up on P and PN meant to clip the pulse that aids
   the fall barely clipped it, since it already conducts at rest at ff_hot.
   Only a pulse that lifts both P and PN (a stacked XOR steering into a
   dump) avoids this, and the stage has no headroom for it under its thick
   cascodes without a raised cascode gate or shifted D levels.

Pulse gain under 5 points at ff_hot (open)
   At about 4 mA per pair into 100 ohm and 2.5 pF, the pulse takes a quarter
   to a fifth of the overshoot off at its best start, which is under 5 points
   wherever the snubber and the stack already leave little. Three attempts
   were recorded at ff_hot, each with the best code of a full sweep or scan:

   - first cut's output stack, fixed-cell scratch delay, 1 mm cascodes,
     120 ohm snubber: 17.3% with PE_OFF, 13.1% at best, 4.2 points; a
     120 ohm pulse load, 100 um pairs or a longer window moved it by under
     0.5 points;
   - replica-referred stack, interpolated delay line, same snubber (sweep
     before the fall-edge work): 19.7% and 15.9%, 3.8 points at DLY 3, PEA 7;
   - 500 um cascodes, 150 ohm snubber, 3.5 mA stage 2 (the schematic sweep
     on 50e6172): 18.7% and 14.9%, 3.8 points at DLY 3, PEA 6.

   On the extracted core, with 2.7 pF couplers and stage 3 at 7.6 mA (the
   sweep of ``doc/sweeps/ff_hot.csv`` on 666011c), ff_hot gives 20.6% and
   16.7%, 3.9 points at DLY 4, PEA 7.

   The other corners reach 5.1 to 7.2 points. More gain needs more pulse
   current, and the 45 mW row leaves about 0.5 mA at tt, worth about
   0.2 point at ff_hot. A pulse that also aids the falling edge would
   leave room for a heavier pulse there (see Pulse slows the fall).

Pulse saturates on its headroom (open)
   Single edges on the extracted core at ff_hot, DLY 4, with the pulse
   stage's nodes saved, show where PEA 5 to 7 goes. At PEA 7 the 100 ohm load
   holds P at 1.549 V and the ring takes it to 1.032 V, while the cascode,
   with its gate at VDD, holds XP at 0.849 V. The on pair has 0.252 V against
   a saturation voltage of 0.272 V, and the P-side cascode 0.195 V against
   0.247 V at the dip, so the P-side current falls by only 2.46 of 4.57 mA
   (2.17 of 3.29 mA at PEA 5, 1.52 of 2.00 mA at PEA 3), and the pulse part
   of the coupler current peaks at 1.31, 1.22 and 0.92 mA. The tails keep
   0.55 V against 0.30 V at ff_hot, but at 1.62 V the stack has no room left:
   at ff, 105 C the tail has 0.274 V against 0.301 V, and with slow
   transistors and low resistors 0.235 V against 0.313 V. With the loads
   0.6 V and the cascode gates 0.4 V above VDD, on ideal sources in a copy
   of the extracted netlist, the best codes give 5.67 points at ff_hot,
   4.80 at ff, 105 C, 1.62 V and 5.24 with slow transistors and low
   resistors, 1.0 to 1.3 points more at every corner. The core has no supply
   above VDD but VLD, and feeding the loads from VLD would move about 26 mW
   off the core supply that the power row measures, so that was not done.
   The cascode gate at VDD is already the best fixed setting: 4.28 points at
   ff_hot, 4.18 at 0.1 V above VDD, 3.87 at 0.2 V, 3.47 at 0.3 V and 3.98 at
   0.1 V below.

Three attempts at the pulse headroom (open)
   Each was scanned on copies of the extracted netlist at ff_hot, at ff,
   105 C, 1.62 V and with slow transistors and low resistors, at each
   corner's best codes (against 4.28, 3.87 and 3.99 points today):

   - cascode gates 0.2 V above VDD: 3.88, 3.51 and 4.32 points, because the
     ring's dip then starves the cascode before the pulse does;
   - 75 ohm loads, gates 0.15 V up and 200 ohm snubbers: 4.50, 3.94 and
     4.38 points, with a 92.0 ps single fall at ff_hot;
   - D and DD 0.18 V lower (667 ohm common-mode resistors in the last delay
     cells) with the gates 0.15 V under VDD: 4.88, 3.89 and 3.91 points.

   Loads of 60, 125 and 150 ohm, a 3.5 pF coupler, pairs of 30 to 120 um,
   cascodes of 200 and 600 um, low-threshold pairs and PMOS clamps or a PMOS
   source on P gave at most about 4.5 points at ff_hot, the last ones with a
   fall of 103 to 110 ps. None was drawn.

Snubber at the crossed corners (open)
   With the pulse off the 150 ohm snubber leaves 32.5% at ss, -40 C, 1.98 V
   and 30.4% with fast transistors and high resistors. 100 ohm snubbers
   bring these to 27.7% and 26.5% (19.5% and 19.0% at DLY 1, PEA 7), but the
   single fall at ff_hot becomes 95.4 ps with the pulse off and 98.4 ps at
   DLY 4, PEA 7, against 88.8 and 90.7 ps; 120 ohm gives 29.9% and 28.3%
   with falls of 92.2 and 94.6 ps. The crossings' overshoot therefore waits
   on a faster fall at fast and hot.

Drawn core
----------

Kit cells rounded when the core was written
   The core's script first ended with ``writeall force``, which wrote the
   switch's kit cells back on the lambda grid. Every half-lambda edge was
   rounded, so 0.15 um gates became 0.14 um and the switch, clean on its
   own, failed both DRC decks inside the core. The script now writes only
   the cells it makes (``writeall modified``).

Probes lost in the extracted core
   The bias and ring benches read the stack's Vdsat and the cascode's
   channel current as device parameters, and the switch drains by their
   schematic names. Extraction splits each device into fingers and names
   inner nets flat (``xswitch_drain_p``), so the operating point failed on
   a floating probe node. The benches now read bench copies of the four
   stack devices held at the core's terminal voltages, and the flat names.

Tail above 0.45 V at ff_hot on the extracted core
   The extracted core raised the switch tail by about 5 mV, to 0.456 V at
   ff_hot. RS was trimmed from 2.90 to 2.78 um, which gives 0.367 to
   0.446 V over the corners.

Fall 97 ps at ff_hot on the extracted core
   The first drawn switch gave each gate 89 fF of wiring (37 fF to TAIL,
   16 fF to its own drain, 9 fF to the other gate) and put 51 fF between
   OUTP and OUTN, where the N columns' risers crossed the OUTP bus. Runs of
   the short pattern at ff_hot with groups of extracted capacitors removed
   gave 2.8 ps for OUTP to OUTN, 2.6 ps for the gate's Miller terms, 1.4 ps
   for gate to tail and 1.25 ps for gate to ground. The switch was redrawn
   with narrow risers that cross only twice, on metal 1 under metal 3, and
   0.3 um gate buses clear of the plates: OUTP to OUTN is now 4.5 fF and
   each gate 43 fF, and the fall at the old codes came to 91.4 ps.

Overshoot 20.1% at ff_cold on the extracted core
   The extracted output capacitance raised the overshoot with the pulse off
   by about 3.4 points at every corner, and after the switch was redrawn the
   best code at ff_cold still gave 20.1%. Single edges at ff_cold (against
   the fall of the short pattern at ff_hot, DLY 4, PEA 7, 89.2 ps) gave
   19.55% with 140 ohm snubbers (fall 90.3 ps), 19.33% with 2.7 pF couplers
   (89.9 ps), 19.73% with 2.7 pF couplers and 2.3 pF snubber capacitors
   (89.6 ps), and 19.13% with 2.7 pF couplers and stage 3 at 7.6 mA into
   92 ohm (89.0 ps). The last is built; it costs 0.7 mW.

Real-number model
-----------------

The model bench runs at every corner, and the figures below are from
``signoff sim signoff/ldd.toml model`` at the corner named.

Overshoot of 3% against 19% at tt
   The first model shaped the switch current as a three-pole edge fitted to
   the cascode's 20-80% time. The laser current then overshot by 3% where
   the transistors gave 19%, because the cascode's channel current itself
   overshoots by 19% on a rising edge: the tail node recovers after the
   crossing and its charge flows through the side that turns on. A
   first-order lag of the steered share, fitted to the area and peak of
   that overshoot, brought the laser's overshoot within about 1 point at
   tt.

Stack never at half current
   The compliance run pulled the pad down to 0.3 V, where the stack still
   carried 72% of its current, so no 50% point was found. The pad is now
   pulled to 0 V.

Jitter gap of 8.4 ps at ff_cold and 9.4 ps at ss_hot
   With the fitted edges the model's jitter lay 0.2 (ss_hot) to 8.4 ps
   (ff_cold) from the transistors', mostly as duty-cycle distortion, and the
   model rang on after the overshoot where the transistors' current fell
   smoothly. Trimming the switch delays on the laser's mid-level crossings
   after the long-run step gave 0.6 to 9.4 ps, worse at ss_hot, because
   after an isolated bit the model's ring crossed mid-level about 10 ps
   further from the centre than the transistors'. Two causes were found.
   The fitted lag decayed faster than the measured overshoot of the switch
   current, and the output capacitance, read at 10 MHz (853 fF at ss_hot),
   is 655 fF with 0.70 mS of loss at 2 GHz in the core's own admittance. The
   model now takes the switch and pulse currents after each edge as tables
   of the measured currents, and the output as a capacitance beside a series
   RC that matches the core's admittance at 2 GHz. Without any trim the
   gaps fell to 0.7 (ff_hot) to 1.9 ps (ss_hot) in ``.ci/run`` on 172b1d4,
   and the model's 20-80% times came within 3.6 ps of the transistors'.

Model bench stopped by a slow predriver
   The planted fault that narrows one stage-3 load resistor left the switch
   current short of 80% within the 1 ns that the first bench read, so the
   bench stopped at four corners and the fault was not caught. The edge
   tables now run 4 ns after each edge, and the description of the edges
   that the bench prints no longer stops it. With the fault the PRBS15 eye
   of the model falls to -28% at ss_hot and 30% at ff_hot.

Benches and measurement
-----------------------

CI over 30 minutes
   With the model bench, the cosim bench and the flow added, ``.ci/run``
   took 1823 s on 4a4fd9f and 2151 s on 172b1d4, which shared the machine
   with two single runs. The planted predriver fault reruns the model bench
   at five corners, and signoff gave those reruns two or three at a time,
   each about 250 s, most of it the transistors' PRBS7. The model bench now
   starts that PRBS7 in its own folder beside its block runs, so a rerun
   takes about 150 s where cores are free. The code-step bench's two 1.6 us
   runs with the data held took steps of at most 50 ps, and now 200 ps. At
   ff_hot the bench then took 315 s beside the faults of a CI run, where the
   two whole runs before had given it 470 and 590 s on a full machine, and
   the settling after MOD 0 to 31 moved from 624.69 to 624.73 ns.

Data edges of 48 ps
   The data sources wrote their times to four figures, so past 10 ns a 50 ps
   edge became 48 ps, and before it 50.4 ps. Times now keep seven figures.
   The PRBS7 fall at ff_hot moved from 89.76 to 89.84 ps. The sweep records
   and the codes in ``benches/pe_codes.csv`` were made with the rounded
   edges.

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

Fall timed on the most favourable edge
   The PRBS7 bench timed the rise and the fall on the edges after the
   longest runs, where the levels have settled. Timed on every edge of the
   judged period, the slowest fall at ff_hot (DLY 4, PEA 7) goes into a zero
   after an isolated one and takes 92.58 ps, against 89.84 ps after the
   longest run. The bench now times every edge, 20-80% of the settled
   levels, and reports the slowest rise and fall with the bit they go into.

Sweep candidates read as words
   The first per-process sweep read its candidate file as one list, so each
   code became a pair of its own and every PRBS7 deck failed. The file is
   read one pair a line.
