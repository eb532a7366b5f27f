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

The datasheet (`doc/datasheet.rst`) is the reference manual: the design,
its ports and operating conditions, every result with its worst corner and
the run that made it, the curves against the codes, the pulse codes, the
test register and the real-number model.

## Results

Every figure below comes from one `.ci/run` on commit 22eedc0, in a fresh
clone with an empty HOME. ldd_core was simulated as its extracted layout,
the other blocks as schematics with estimated wire loads, and every corner
ran its process's pulse codes. Rise and fall are the slowest of every edge
of the judged PRBS7 period. Worst is over the five corners unless a corner
is named. The datasheet lists every row.

The figures hold once the bias has settled after VDD, VLD and IREF are up.
Until then a DAC bit that is on can carry far more than its set current, so
MOD is held at 0 during power-up. The replica's two low-bit units follow
REP_EN more slowly than its other bits, so ATEST is read 1.5 us after the
update that sets REP_EN.

| row | limit | worst | where | simulated as |
|---|---|---|---|---|
| PRBS7 bit errors (function_tt, function) | 0 | 0 | every corner | extracted core |
| modulation current at MOD 31 | at least 24 mApp | 30.79 mApp | ss_hot | extracted core |
| PRBS7 deterministic jitter | at most 50 ps (stretch 30 ps) | 27.5 ps | ss_cold | extracted core |
| 20-80% rise, every edge | at most 90 ps | 83.83 ps | ss_hot | extracted core |
| 20-80% fall, every edge | at most 90 ps | 93.78 ps (open) | ff_hot | extracted core |
| full-scale error, mean +/- 3 sigma of 30 samples | +/-5% | -1.94% to +1.61% | tt, 1.62 V | extracted core |
| replica against modulation/100, every code from 1 to 31 | +/-5% | +1.36% | ff_hot | extracted core |
| core power, PRBS7, every code at maximum | at most 45 mW | 44.32 mW | tt | extracted core |
| PRBS15 eye height of the model | at least 70% | 92.59% | ff_hot | model |
| model against transistors, PRBS7 jitter | at most 10 ps | 1.87 ps | ss_hot | model and extracted core |
| test register testbench, unknown outputs after reset | 0 | 0 and 0 | | RTL in Icarus |
| flow violations, setup and hold slack at slow and fast, 5% derate | 0, at least 0 ns | 0, 12.78 ns, 0.248 ns | | routed on sky130hd |
| overshoot with PE_OFF less at the process's codes (the project's own) | at least 5 points | 4.29 points (open) | ff_hot | extracted core |

`signoff run signoff/ldd.toml` ends SIGNOFF OPEN: the fall at ff_hot
(93.78 ps against 90, timed on every edge) and the pulse gain at ff_hot
(4.29 points against 5) miss their rows and stand in `signoff/pending`,
beside the open items of the project's own (the crossed corners, the ss and
ff codes not yet swept per process, the 85 ps edge rows and the tail
referred to devices). `signoff run signoff/ldd_core.toml` ends SIGNOFF PASS.
That `.ci/run` shared the machine with two design runs and took 2809 s (46.8 min).

![PRBS7 eye at tt](doc/eye_tt.png)

The eye above is that of `make eye` on cb07991, where the fall was timed after
the longest run only.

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
Tcl tests alone. `make sweep` chooses one pair of pulse codes for each
process (tt, ss, ff), against every corner and crossing of that process at
once, on a committed circuit, and writes `benches/pe_codes.csv` and its
records in `doc/sweeps/`. `make crossed` runs every bench that has a row at
every corner at the four crossings of the operating ranges and writes
`doc/crossed.txt`. `make model-eyes` runs the real-number model
at every corner and draws its PRBS7 eye at tt and its PRBS15 eye at the
corner where that eye is lowest into `build/model/`. `make treg` runs the
test register's testbench in Icarus and `make flow` takes the register
through the OpenROAD flow into `build/flow/`. `make cosim-png` runs the
bench `cosim` at tt again and redraws `doc/test_pins.png`, and `make plots`
redraws the datasheet's curves, one `make plot-NAME` for each. The datasheet
names the target behind each picture.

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
| `doc/` | datasheet and its pictures, design review, design failures, floorplan and wire loads, sweep records, crossed corners |
