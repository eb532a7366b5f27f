* ldd_top: laser-driver macro

.subckt ldd_top VDD VSS VLD DINP DINN IREF MOD0 MOD1 MOD2 MOD3 MOD4 DLY0 DLY1 DLY2
+ PEA0 PEA1 PEA2 FORCE_EN FORCE_VAL PE_OFF REP_EN OUTP OUTN ATEST
xpredrv VDD VSS VBN DINP DINN FORCE_EN FORCE_VAL TAPP TAPN GP GN VLD VHI ldd_predrv
xdelay VDD VSS VBN TAPP TAPN DLY0 DLY1 DLY2 DP DN DDP DDN ldd_delay
xdac VDD VSS IREF MOD0 MOD1 MOD2 MOD3 MOD4 REP_EN VCAS VBN TAIL ATEST VHI ldd_dac
xcore VDD VSS VLD GP GN TAIL DP DN DDP DDN PEA0 PEA1 PEA2 PE_OFF VBN OUTP OUTN VCAS ldd_core
.ends ldd_top
