* bench around ldd_top: supplies, reference, pins and both laser loads
* decks set modcode, dlycode, peacode, pe_off, force_en, force_val, rep_en
* and drive dinp_source and dinn_source

.include fixture.sp

* test pins, each through 1 kohm from its own driver
rpe_off PE_OFF pins_pe_off 1k
vpe_off pins_pe_off 0 {vdd*pe_off}
rforce_en FORCE_EN pins_force_en 1k
vforce_en pins_force_en 0 {vdd*force_en}
rforce_val FORCE_VAL pins_force_val 1k
vforce_val pins_force_val 0 {vdd*force_val}
rrep_en REP_EN pins_rep_en 1k
vrep_en pins_rep_en 0 {vdd*rep_en}
