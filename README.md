# ldd: 2.5 Gbit/s laser-driver macro in SKY130

ldd switches up to 31 mA of modulation current between a bare DFB laser die
and an identical dummy at 2.5 Gbit/s NRZ, from a 1.8 V core supply. A
three-stage CML predriver drives a cascoded current switch whose tail is a
5-bit current DAC. A second path takes the data from the predriver's first
stage into an interpolated CML delay line, whose code DLY sets when a CML
edge-pulse stage fires. The pulse stage is an XOR of the delayed data D and a
copy DD that follows it by about 145 ps, and its swing reaches both outputs
through equal 2.7 pF MIM couplers. The pulse lifts the coupler node on a
rising laser current, so it opposes the overshoot of the ring between the
bond wires and the pad, cascode and coupler capacitance. A series-RC snubber
on each output damps the rest.

```
            +-----------+   +---------+   +---------+  GP/GN  +--------------------+  OUTP -> laser cathode
 DINP/DINN->| stage 1   |-->| stage 2 |-->| stage 3 |-------->| ldd_switch         |
 FORCE_*  ->| (CML mux) | | +---------+   +----^----+         | 1.8 V pair under   |  OUTN -> dummy laser
            +-----------+ |    ldd_predrv      | high level   | g5v0d10v5 cascodes |<- VLD (VCAS replica)
                          |   VHI, switch Vgs replica          +---------^----------+
                          |  +--------------+ D, DD +-----------+  P/PN   | TAIL      snubber 150 ohm, 2.5 pF
                          +->| ldd_delay    |------>| ldd_pulse |==2.7 pF==> OUTP/OUTN
                   DLY[2:0]->| interpolated |  PEA->| edge XOR  |         |
                             +--------------+       +-----------+  +------+------+
                                                                   |  ldd_dac    |<- IREF 100 uA, MOD[4:0]
                                   VBN to the other tails <--------| + replica   |-> ATEST (REP_EN)
                                                                   +-------------+
            ldd_core = ldd_switch + ldd_pulse + couplers + snubbers
```

## Results

Every figure below comes from one `signoff run signoff/ldd.toml` on commit
02c806d. ldd_core (switch, cascodes, VCAS replica, pulse stage, couplers and
snubbers) was simulated as its extracted layout; the predriver, the delay
line and the DAC as their schematic netlists, with junction areas and the
wire loads estimated in `doc/floorplan.rst`. The kind column says which.
Worst is over the five corners unless a corner is named. The locked rows of
the specification come first.

| row | limit | worst | where | kind |
|---|---|---|---|---|
| PRBS7 bit errors (function_tt, function) | 0 | 0 | every corner | extracted core |
| modulation current at code 31 | at least 24 mApp | 30.79 mApp | ss_hot | extracted core |
| PRBS7 deterministic jitter | at most 50 ps | 27.52 ps (15.42 to 27.52) | ss_cold | extracted core |
| PRBS7 deterministic jitter, stretch | at most 30 ps | 27.52 ps | ss_cold | extracted core |
| 20-80% rise | at most 90 ps | 82.80 ps | ss_hot | extracted core |
| 20-80% fall | at most 90 ps | 89.76 ps | ff_hot | extracted core |
| full-scale error, mean +/- 3 sigma of 30 samples | +/-5% | -1.94% to +1.62% | tt, 1.62 V | extracted core |
| replica against modulation/100 (MOD 4, 16, 31) | +/-5% | -0.92% | ss_cold | extracted core |
| core power, PRBS7, every code at maximum | at most 45 mW | 44.32 mW | tt | extracted core |
| PRBS15 eye height of the model | at least 70% | not measured | | model not built |
| model against transistors, PRBS7 jitter | at most 10 ps | not measured | | model not built |
| test register bench, reset, flow | 0 failures, no slack below 0 | not measured | | logic not built |

The rows of the project's own come from the design review
(`doc/design_review.rst`) and the drawn core. All are on the extracted core.

| row | limit | worst | where | status |
|---|---|---|---|---|
| overshoot at the corner's codes | at most 20% | 19.06% | ss_cold | met |
| overshoot with PE_OFF less at the corner's codes | at least 5 points | 3.97 points (5.59 to 7.20 elsewhere) | ff_hot | open |
| swept delay code inside the range | 1 to 6 | 1 to 4 | every corner | met |
| swept amplitude code | at least 1 | 7 | every corner | met |
| laser pad minimum | at least 0.8 V | 0.898 V | ss_cold | met |
| pulse pairs, largest terminal voltage | at most 1.98 V | 1.77 V | ff_hot | met |
| stack's channel-current sag through the dip | at most 5% | 1.58% | ff_cold | met |
| switch tail at code 31 | 0.35 to 0.45 V | 0.364 and 0.442 V | ss_cold, ff_hot | met |
| cascode Vds less Vdsat | at least 50 mV | 76 mV | ff_hot | met |
| switch Vds less Vdsat | at least 50 mV | 55 mV | ss_hot | met |
| bits' Vds less Vdsat in the crossing | at least 0 | 37 mV | ss_hot | met |
| switch drain above tail | at least 0.2 V | 0.300 V | ss_hot | met |
| off switch device under threshold | at least 0.1 V | 0.289 V | ff_hot | met |
| switch pair, largest terminal voltage | at most 1.98 V | 1.906 V | ff_hot | met |
| span of D's start over DLY | at least 120 ps | 130.4 ps | ff_cold | met |
| step of D's start | 0 to 30 ps | 17.1 to 29.9 ps | ff_cold, ss_hot | met |
| pulse width DD - D, long runs and isolated bits | 100 to 200 ps | 124.6 to 188.1 ps | ff_cold, ss_hot | met |
| VBN after MOD 15 to 16 | at most 5% | 0.64% | ss_hot | met |
| settling after MOD 15 to 16 | at most 10 ns | 3.63 ns | ss_hot | met |
| settling after MOD 0 to 31 and 31 to 0, data held | at most 1 us | 625 ns | ff_hot | met |
| core power at MOD 0 | at most 45 mW | 44.32 mW | tt | met |
| forced high and low against held levels | +/-2% | -0.07% | ss_hot | met |
| feedthrough while forced | at most 2% | 0.04% | ff_hot | met |
| short-pattern jitter, each of 10 mismatch samples | at most 30 ps | 23.32 ps | tt | met |
| replica error, each of 30 mismatch samples | +/-5% | +2.62% | tt | met |
| P to OUTP against PN to OUTN (ldd_core) | at most 1% | 0.00% | extracted netlist | met |

Open rows stand in `signoff/pending` with their reasons, and `doc/failures.rst`
records how rows were met or why not. Three rows hold with little margin:
the fall at ff_hot (0.24 ps), the step of D's start at ss_hot (0.07 ps) and
the core power (0.68 mW). One PRBS7 run of the whole circuit took 120 to
135 s of CPU on one thread in that run, with eight runs sharing the machine.
The eye of the laser-die current at tt, from `make eye` on the same commit:

![PRBS7 eye at tt](doc/eye_tt.png)

## Pulse codes

The delay and amplitude codes that the benches run at each corner come from
`make sweep` (`benches/pe_codes.csv`, records in `doc/sweeps/`). At each
corner the sweep runs one laser edge each way for every pair of codes and the
pulse off, checks the 12 lowest overshoots on a short pattern, and confirms
the best three that keep the jitter under 30 ps and both edges under 90 ps
with PRBS7. It runs the sign-off configuration's own bench `sweep` on the
extracted core, so its figures equal those of `signoff run` at the same
codes. The table was swept on 666011c; the records say "with uncommitted
changes" because documents and one comment line were being edited during
the sweep, and the circuit is that of 02c806d.

| corner | DLY | PEA | overshoot, pulse off | overshoot at the codes | D's start against the laser's mid-level crossing |
|---|---|---|---|---|---|
| tt | 2 | 7 | 24.6% | 18.3% | -20 ps |
| ss_hot | 1 | 7 | 15.2% | 9.6% | -46 ps |
| ss_cold | 1 | 7 | 26.3% | 19.1% | -39 ps |
| ff_cold | 3 | 7 | 24.6% | 19.1% | -10 ps |
| ff_hot | 4 | 7 | 20.6% | 16.7% | +20 ps |

## Test pins

The bench `cosim` (`benches/cosim.tcl`) runs the whole macro on transistors
at tt with the test register in the loop. It compiles `rtl/ldd_treg.sv` with
Icarus into its run folder, and ngspice runs the register inside the d_cosim
code model (`simulation="ivlng"`). TCK, RST_N, SHIFT, UPDATE and SDI come
from PWL sources through analog-to-digital bridges with a single threshold
at VDD/2. FORCE_EN, FORCE_VAL, PE_OFF and REP_EN leave through
digital-to-analog bridges with 100 ps edges and the harness's 1 kohm. TCK
runs at 1 GHz, and the data are held while the register shifts. In every
measured window the bench checks that the four pins stand at the levels the
register was given, and fails otherwise.

After reset the data give one edge each way at MOD 31 and the corner's
pulse codes, then hold each level for 10 ns. The register then forces the
current high and then low while the data toggle, turns the pulse stage off
for one edge each way, and finally sets REP_EN with PE_OFF low again.
Turning the pulse stage off dips the laser current by 1.7 mA for about
2 ns. The REP_EN command, which also clears PE_OFF, lifts it by 0.9 mA, and
the lift decays over about 10 ns. REP_EN connects the replica's gates to
the bits' bias line VBD, which dips by about 1.2 mV and takes about a
microsecond to recover. ATEST reaches 90% of its final current 7 ns after
the update, 99% after 74 ns and 99.9% after 640 ns, so the run ends 1.5 us
after the update. The step follows the truncation error (trtol 0.03,
at most 100 ps), and the run took 78 s of CPU.

| row | limit | at tt |
|---|---|---|
| forced high against the settled high level (cosim_force_high) | +/-2% of modulation | +0.02% |
| forced low against the settled low level (cosim_force_low) | +/-2% of modulation | -0.01% |
| feedthrough while forced (cosim_force_feedthrough) | at most 2% of modulation | 0.20% |
| overshoot with PE_OFF less overshoot after reset (cosim_pulse_gain) | at least 5 points | 6.44 points (24.66% and 18.22%) |
| ATEST against modulation/100 (cosim_replica) | +/-5% | -0.48% |
| ATEST with REP_EN low (cosim_replica_off) | +/-0.5 uA | 0.00003 uA |

The figures and the picture come from `make cosim-png` on commit 16ad8e3.

![test pins at tt](doc/test_pins.png)

## Datasheet plots

Six pictures in `doc/` show the figures of the datasheet against their codes
and corners. `make plots` reruns the transistor simulations behind all of
them and redraws them, and `make plot-NAME` does one. Each runs `signoff sim`
on `benches/datasheet.toml`, which includes `signoff/ldd.toml`, so the
models, corners, extracted core and cell netlists are those of the sign-off.
A sweep over a code is a sweep of `signoff sim --at`. The data stay in
`build/plots/NAME`, and each picture names the make target and the commit
that drew it.

| NAME | picture | bench |
|---|---|---|
| eyes | laser-die current eye at each corner, PRBS7 at MOD 31 with the corner's codes | `eye`, the prbs7 bench under its own name |
| modulation | settled high less low laser-die current against MOD 0 to 31, every corner | `benches/levels.sp` |
| delay | D's start after the data input against DLY 0 to 7, every corner | `benches/delay.sp` |
| overshoot | worst overshoot of one edge each way against PEA 0 to 7 at the corner's DLY, the PE_OFF level dashed, every corner | `benches/ring.tcl amplitudes` |
| replica | ATEST current against one hundredth of the modulation with REP_EN high, MOD 1 to 31, at tt and the corners with the lowest and highest error | `benches/levels.sp` |
| power | core power from VDD against MOD at tt, DLY and PEA at 7 | `benches/power_short.sp`, `benches/power.sp` |

The power sweep runs the short pattern of the sweep (`ldd::prbs::short`) at
every fourth code and at 31, because a PRBS7 run costs more than twice the
CPU time of a short one and the core power hardly moves with MOD. The power bench's PRBS7
runs at MOD 0 and 31 are drawn beside it. The benches of the datasheet have
no rows, so `signoff sim` fails only on a failed run, and a failed run fails
its plot.

The replica rows judge MOD 4, 16 and 31. Bits 0 and 1 give a replica current
below one hundredth of their modulation, so the error grows as they carry more
of the code, and at MOD 1 it lies outside the rows' limit at every corner
(`doc/replica.png`).

## Design notes

### Output stack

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

### DAC

Every bit keeps its gate on its own bias line VBD at every code and is
switched in its drain, with no dump, so a bit that is off draws nothing and a
code change moves no gate charge. The 1:100 replica on ATEST follows the same
scheme. The tails of the predriver, delay line and pulse stage run from a
separate copy of the reference, VBN.

### Pulse path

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

### Drawn core

ldd_core is drawn in Magic from the kit's device generators by three
scripts in `layout/`, one for each of ldd_switch, ldd_pulse and the core
itself. It measures 184.7 by 287.5 um (53,107 um2) and passes the kit's
KLayout DRC deck, Magic's full rules and LVS in
`signoff run signoff/ldd_core.toml`. The switch pair and the cascodes are
interdigitated about a common centroid, the couplers and snubbers are
mirror-image MIM columns either side of the centre line, and OUTP and OUTN
leave on metal 4 by mirrored routes at the core's left and right edges. The
coupling from P to OUTP, MIM and extracted wiring, equals that from PN to
OUTN (row coupling_balance, at most 1%). `doc/floorplan.rst` describes the
placement.

![ldd_core layout](doc/ldd_core.png)

Every whole-circuit bench simulates the core as extracted by signoff
(capacitance only), with each transistor's fingers merged back into one
multi-finger device by `tools/merge_fingers.tcl` (`make extract`). With
capacitance only, the fingers of one device share all four nets, so the
merge keeps every net and capacitor and brings the core from 376 transistor
instances to 48. A PRBS7 run then takes about the schematic's CPU time
instead of three times as much; on the first drawn switch the short pattern
at ff_hot gave a fall 0.3 ps apart from the unmerged netlist. The other
blocks stay schematic, with the wire loads of `doc/floorplan.rst` up to the
core's edge.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | core supply, 1.62 to 1.98 V |
| VLD | supply | laser rail, 3.0 to 3.6 V, feeds the VCAS replica and the stage-3 follower's bias |
| DINP, DINN | input | CML data, 0.4 V per side below VDD |
| IREF | input | 100 uA reference, sunk |
| MOD[4:0] | input | modulation code, 1 mA per LSB |
| DLY[2:0] | input | pulse start code, about 24 ps per step at tt |
| PEA[2:0] | input | pulse amplitude code, up to about 4 mA per pulse pair |
| FORCE_EN, FORCE_VAL | input | force the laser current high or low |
| PE_OFF | input | turn the pulse stage off |
| REP_EN | input | route the replica current to ATEST |
| OUTP, OUTN | output | laser cathode and dummy, through the pads |
| ATEST | output | replica current, MOD x 10 uA, sunk |

The code and test pins take CMOS levels. The laser, its bond wires, the pad
capacitance and the 20 mA bias tee belong to the testbench
(`benches/laser.sp`), never to the macro.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | every simulation |
| xschem | netlists of the leaf schematics |
| Magic 8.3 | the drawn core (`make layout`); signoff runs it and netgen for DRC, LVS and extraction |
| KLayout (Python module) | the layout picture (`make layout-png`) |
| tclsh 8.6 | benches, measurement, sweep, the model's parameters and tests |
| gnuplot | the eye plot of `make eye`, the test-pin picture and the datasheet's plots |
| Verilator 5 | the real-number model (`model/`) |
| Icarus Verilog 13 | the test register's testbench and reset test, and the register inside ngspice (d_cosim) in the bench `cosim` |
| OpenROAD flow scripts, Yosys | the test register on sky130hd (`make flow`) |
| SKY130 (sky130A) | device models under `$PDK_ROOT` |

## Use

The main job runs the whole circuit at tt with PRBS7, prints its figures and
draws the eye of the laser-die current into `build/eye_tt.png`:

    make eye

The tests build the netlists and the drawn core, extract the core, run the
tests of the Tcl measurement code and run `signoff run` on every
configuration in `signoff/`. They end by printing
`signoff/pending`, the list of what is not met or not built yet. CI runs the
same command (`.ci/run`):

    make check

Both install the Debian packages they use where these are missing (tclsh,
gnuplot), so they must run as root on a fresh machine. `make test` runs the
Tcl tests alone. `make sweep` chooses the pulse codes of every corner, as
described under Pulse codes. `make model-eyes` runs the real-number model
at every corner and draws its PRBS7 eye at tt and its PRBS15 eye at the
corner where that eye is lowest into `build/model/`. `make treg` runs the
test register's testbench in Icarus and `make flow` takes the register
through the OpenROAD flow into `build/flow/`. `make cosim-png` runs the
bench `cosim` at tt again and redraws `doc/test_pins.png`, as described
under Test pins. `make plots` redraws the datasheet plots, as
described under Datasheet plots.

## Layout of the tree

| path | contents |
|---|---|
| `xschem/` | leaf schematics: ldd_predrv, ldd_switch, ldd_dac, ldd_pulse, and the delay cells ldd_dcell, ldd_dmux, ldd_dint, ldd_dload, ldd_dwidth |
| `spice/` | ldd_delay, ldd_core and ldd_top, hand-written above the leaves |
| `rtl/` | the test register ldd_treg in SystemVerilog |
| `model/` | the real-number model of the output, pulse and laser loop, and its testbench, in SystemVerilog |
| `flow/` | the OpenROAD flow script, configuration and constraints of the test register |
| `layout/` | Magic Tcl scripts of ldd_switch, ldd_pulse and ldd_core, and the drawing procedures the switch and core share |
| `benches/` | sign-off benches, bench laser, harness, stimulus, the code table, the sweep, the crossed corners and the datasheet benches |
| `benches/blocks/` | block testbenches, run by hand with ngspice |
| `tcl/` | PRBS, stimulus, measurement, ring, eye, bench, model-parameter and flow-report code |
| `tests/` | tests of the measurement code, their cases and the planted faults |
| `tools/` | eye plots, datasheet plots, finger merge of the extracted core, layout picture, test-pin picture |
| `signoff/` | the configurations of the macro (ldd) and of the drawn core (ldd_core), the locked limits and the pending list |
| `doc/` | design review, design failures, floorplan and wire loads, sweep records, datasheet plots |
