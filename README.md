# ldd: 2.5 Gbit/s laser-driver macro in SKY130

ldd switches up to 31 mA of modulation current between a bare DFB laser die
and an identical dummy at 2.5 Gbit/s NRZ, from a 1.8 V core supply. A
three-stage CML predriver drives a cascoded current switch whose tail is a
5-bit current DAC. A second path delays the data in a tail-tuned CML delay
line and feeds a CML edge-pulse stage, an XOR of data and delayed data, whose
swing reaches both outputs through equal MIM couplers. The couplers with the
pulse stage's load resistors also form an RC snubber on each output, to damp
the ringing of the bond wires against the pad and driver capacitance.

```
            +-----------+   +---------+   +---------+  GP/GN  +--------------------+  OUTP -> laser cathode
 DINP/DINN->| stage 1   |-->| stage 2 |-->| stage 3 |-------->| ldd_switch         |
 FORCE_*  ->| (CML mux) | | +---------+   +---------+         | 1.8 V pair under   |  OUTN -> dummy laser
            +-----------+ |          ldd_predrv               | g5v0d10v5 cascodes |<- VLD (makes VCAS)
                          |                                   +---------^----------+
                          |  +-----------+ D, DD  +-----------+  P/PN     | TAIL
                          +->| ldd_delay |------->| ldd_pulse |==1.5 pF==> OUTP/OUTN
                   DLY[2:0]->| tail-tuned|  PEA ->| edge XOR  |           |
                             +-----------+        +-----------+    +------+------+
                                                                   |  ldd_dac    |<- IREF 100 uA, MOD[4:0]
                                   VBN to the other tails <--------| + replica   |-> ATEST (REP_EN)
                                                                   +-------------+
            ldd_core = ldd_switch + ldd_pulse + couplers
```

## Results

Every figure below comes from one `signoff run signoff/ldd.toml` (the run of
`make check`) on the commit that last changed this table. Every analog block
was simulated as its schematic netlist, with junction areas and estimated wire
loads; no layout is drawn yet. Worst is over the five corners unless a corner
is named. The locked rows of the specification come first.

| row | limit | worst | where | kind |
|---|---|---|---|---|
| PRBS7 bit errors (function_tt, function) | 0 | 0 | every corner | schematic |
| modulation current at code 31 | at least 24 mApp | 30.98 mApp | ss_hot | schematic |
| PRBS7 deterministic jitter | at most 50 ps | 21.8 ps (12.0 to 21.8) | tt | schematic |
| PRBS7 deterministic jitter, stretch | at most 30 ps | 21.8 ps | tt | schematic |
| 20-80% rise | at most 90 ps | 80.0 ps | ss_cold | schematic |
| 20-80% fall | at most 90 ps | 86.1 ps | ff_hot | schematic |
| full-scale error, mean +/- 3 sigma of 30 samples | +/-5% | -4.03% to +0.38% | tt, 1.62 V | schematic |
| replica against modulation/100 (MOD 4, 16, 31) | +/-5% | +1.60% | ff_hot | schematic |
| core power, PRBS7, every code at maximum | at most 45 mW | 38.75 mW | tt | schematic |
| PRBS15 eye height of the model | at least 70% | not measured | | model not built |
| model against transistors, PRBS7 jitter | at most 10 ps | not measured | | model not built |
| test register bench, reset, flow | 0 failures, no slack below 0 | not measured | | logic not built |

The rows of the project's own come from the design review.

| row | limit | worst | where | status |
|---|---|---|---|---|
| overshoot, pulse at full amplitude | at most 20% | 41.5% | tt | open |
| pulse against PE_OFF, overshoot | at least 0 | -0.40% | ss_cold | open |
| laser pad minimum | at least 0.8 V | 0.95 V | ss_cold | met |
| pulse pairs, largest terminal voltage | at most 1.98 V | 1.71 V | ff_hot | met |
| VCAS at VLD 3.0 and 3.6 V | 2.6 to 2.8 V | 2.458 V and 2.995 V | ss_hot, ff_cold | open |
| switch tail at code 31 | at least 0.3 V | 0.374 V | ss_hot | met |
| switch drain above tail | at least 0.2 V | 0.360 V | ff_hot | met |
| off switch device under threshold | at least 0.1 V | 0.186 V | ss_cold | met |
| switch pair, largest terminal voltage | at most 1.98 V | 1.90 V | ff_cold | met |
| pulse window at DLY 0 | at most 120 ps | 112.5 ps | ss_hot | met |
| pulse window at DLY 7 | at least 260 ps | 184 ps | ff_hot | open |
| pulse window step | at most 30 ps | 32.8 ps | ss_cold | open |
| pulse window, smallest step | at least 0 | -8.6 ps | ff_hot | open |
| VBN after MOD 15 to 16 | at most 5% | 0.23% | ss_hot | met |
| settling after MOD 15 to 16 | at most 10 ns | 0 ns (first judged bit) | every corner | met |
| forced high and low against held levels | +/-2% | -0.35% | ff_hot | met |
| feedthrough while forced | at most 2% | 0.15% | ff_hot | met |

Open rows stand in `signoff/pending` with their reasons, and `doc/failures.rst`
records how they were met or why not. One PRBS7 run of the whole circuit took
136 to 207 s of CPU on one thread in the runs so far (the higher figures
with eight runs sharing the machine). The eye of the laser-die current at tt from
the same run:

![PRBS7 eye at tt](doc/eye_tt.png)

The pulse codes that PRBS7 runs come from `make sweep` at tt
(`benches/pe_codes.csv`, record in `doc/sweeps/tt.csv`). After the predriver's
duty-cycle offset went in, the sweep found jitter lowest with the pulse tail
at zero (PEA 0), and the pulse at full amplitude adds 3 ps at tt. The
couplers and the pulse stage's load resistors still damp the ring as a
snubber.

## Design notes

VCAS is made inside ldd_switch as VDD plus the gate-source voltage of a
low-density thick-oxide diode fed from VLD through a resistor, so that the
cascodes' own threshold cancels and VLD hardly matters. A 10.9 kohm bleed on
each switch drain keeps the off cascode conducting, so the off drain cannot
float up to VCAS; it adds about 0.15 mA to both laser currents and nothing to
the modulation.

The DAC bits keep their gates on their own bias line at every code, and a
switch pair steers each bit's current to the tail or to a dump at VDD, so a
code change moves no gate charge. Note that the dumped current is drawn from
VDD: at code 0 the core draws about 31 mA more than at code 31.

Stage 2 of the predriver carries a 0.55 mA offset current on its negative
output. Without it the laser's ones come out 30 to 50 ps short, most of that
from the switch pair itself, and PRBS7 jitter reached 55 ps at ss_hot.

D and DD sit 0.3 V under VDD, with 0.4 V per side, because the pulse pairs
sit under thick-oxide cascodes whose gates are at VDD. The cascodes keep the
pulse pairs under 1.98 V while the ring drives the coupler nodes above VDD.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | core supply, 1.62 to 1.98 V |
| VLD | supply | laser rail, 3.0 to 3.6 V, used only to make VCAS |
| DINP, DINN | input | CML data, 0.4 V per side below VDD |
| IREF | input | 100 uA reference, sunk |
| MOD[4:0] | input | modulation code, 1 mA per LSB |
| DLY[2:0] | input | pulse window code |
| PEA[2:0] | input | pulse amplitude code, 0 to 8 mA of pulse tail |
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
| tclsh 8.6 | benches, measurement, sweep and tests |
| gnuplot | the eye plot of `make eye` |
| SKY130 (sky130A) | device models under `$PDK_ROOT` |

## Use

The main job runs the whole circuit at tt with PRBS7, prints its figures and
draws the eye of the laser-die current into `build/eye_tt.png`:

    make eye

The tests build the netlists, run the tests of the Tcl measurement code and
run `signoff run` on every configuration in `signoff/`. They end by printing
`signoff/pending`, the list of what is not met or not built yet. CI runs the
same command (`.ci/run`):

    make check

Both install the Debian packages they use where these are missing (tclsh,
gnuplot), so they must run as root on a fresh machine. `make test` runs the
Tcl tests alone. `make sweep` chooses the pulse codes of every corner, as
described under Pulse codes.

## Layout of the tree

| path | contents |
|---|---|
| `xschem/` | leaf schematics: ldd_predrv, ldd_switch, ldd_dac, ldd_dcell, ldd_pulse |
| `spice/` | ldd_delay, ldd_core and ldd_top, hand-written above the leaves |
| `benches/` | sign-off benches, bench laser, harness, stimulus and the code table |
| `benches/blocks/` | block testbenches, run by hand with ngspice |
| `tcl/` | PRBS, stimulus, measurement and bench code |
| `tests/` | tests of the measurement code, their cases and the planted faults |
| `tools/` | eye plot |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, sweep records |
