* bench around ldd_top without the test-pin drivers: supplies, reference,
* data and code pins, test load and both laser loads
* decks set modcode, dlycode and peacode, drive dinp_source and dinn_source,
* and drive FORCE_EN, FORCE_VAL, PE_OFF and REP_EN themselves

* ldd_core comes with the other cells, drawn and extracted
.include ../spice/ldd_delay.sp
.include ../spice/ldd_top.sp
.include laser.sp

vsupply VDD 0 {vdd}
vlaser VLD 0 {vld}
iref VDD IREF 100u

* data through the source impedance
rdinp dinp_source DINP 200
rdinn dinn_source DINN 200

* code pins, each through 1 kohm from its own driver; modcode
* changes to modcode_after at modstep (never, unless a deck sets it)
.param modstep=1 modcode_after={modcode}
rmod0 MOD0 pins_mod0 1k
vmod0 pins_mod0 0 pwl(0 {vdd*(floor(modcode/1)-2*floor(modcode/2))} {modstep} {vdd*(floor(modcode/1)-2*floor(modcode/2))} {modstep+50p} {vdd*(floor(modcode_after/1)-2*floor(modcode_after/2))})
rmod1 MOD1 pins_mod1 1k
vmod1 pins_mod1 0 pwl(0 {vdd*(floor(modcode/2)-2*floor(modcode/4))} {modstep} {vdd*(floor(modcode/2)-2*floor(modcode/4))} {modstep+50p} {vdd*(floor(modcode_after/2)-2*floor(modcode_after/4))})
rmod2 MOD2 pins_mod2 1k
vmod2 pins_mod2 0 pwl(0 {vdd*(floor(modcode/4)-2*floor(modcode/8))} {modstep} {vdd*(floor(modcode/4)-2*floor(modcode/8))} {modstep+50p} {vdd*(floor(modcode_after/4)-2*floor(modcode_after/8))})
rmod3 MOD3 pins_mod3 1k
vmod3 pins_mod3 0 pwl(0 {vdd*(floor(modcode/8)-2*floor(modcode/16))} {modstep} {vdd*(floor(modcode/8)-2*floor(modcode/16))} {modstep+50p} {vdd*(floor(modcode_after/8)-2*floor(modcode_after/16))})
rmod4 MOD4 pins_mod4 1k
vmod4 pins_mod4 0 pwl(0 {vdd*(floor(modcode/16)-2*floor(modcode/32))} {modstep} {vdd*(floor(modcode/16)-2*floor(modcode/32))} {modstep+50p} {vdd*(floor(modcode_after/16)-2*floor(modcode_after/32))})
rdly0 DLY0 pins_dly0 1k
vdly0 pins_dly0 0 {vdd*(floor(dlycode/1)-2*floor(dlycode/2))}
rdly1 DLY1 pins_dly1 1k
vdly1 pins_dly1 0 {vdd*(floor(dlycode/2)-2*floor(dlycode/4))}
rdly2 DLY2 pins_dly2 1k
vdly2 pins_dly2 0 {vdd*(floor(dlycode/4)-2*floor(dlycode/8))}
rpea0 PEA0 pins_pea0 1k
vpea0 pins_pea0 0 {vdd*(floor(peacode/1)-2*floor(peacode/2))}
rpea1 PEA1 pins_pea1 1k
vpea1 pins_pea1 0 {vdd*(floor(peacode/2)-2*floor(peacode/4))}
rpea2 PEA2 pins_pea2 1k
vpea2 pins_pea2 0 {vdd*(floor(peacode/4)-2*floor(peacode/8))}

* test load on its own supply, so core power leaves it out
vtest test_supply 0 {vdd}
ratest test_supply ATEST 1k

xdut VDD 0 VLD DINP DINN IREF MOD0 MOD1 MOD2 MOD3 MOD4 DLY0 DLY1 DLY2
+ PEA0 PEA1 PEA2 FORCE_EN FORCE_VAL PE_OFF REP_EN OUTP OUTN ATEST ldd_top

xlaserp VLD OUTP IMONP ldd_laser
xlasern VLD OUTN IMONN ldd_laser
