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

RESULTS_TABLE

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

Set-up for the main job, which builds the netlists, runs the tests and runs
`signoff run` on every configuration in `signoff/`:

    make check

Set-up for the tests alone (the Tcl measurement code):

    make test

`make eye` runs the whole circuit at tt with PRBS7 and draws the eye of the
laser-die current into `build/eye_tt.png`. `make sweep` scores every pair of
delay and amplitude codes at tt on a short pattern, confirms the best three
with PRBS7, and writes `benches/pe_codes.csv` with its record in
`doc/sweeps/tt.csv`.

## Layout of the tree

| path | contents |
|---|---|
| `xschem/` | leaf schematics: ldd_predrv, ldd_switch, ldd_dac, ldd_dcell, ldd_pulse |
| `spice/` | ldd_delay, ldd_core and ldd_top, hand-written above the leaves |
| `benches/` | sign-off benches, bench laser, harness, stimulus and the code table |
| `benches/blocks/` | block testbenches, run by hand with ngspice |
| `tcl/` | PRBS, stimulus, measurement and bench code |
| `tests/` | tests of the measurement code, their cases and the planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, sweep records |
