* ldd_core: output switch, pulse stage and couplers (the drawn core)

.subckt ldd_core VDD VSS VLD GP GN TAIL DP DN DDP DDN PEA0 PEA1 PEA2 PE_OFF VBN OUTP OUTN VCAS
xswitch VDD VSS VLD GP GN TAIL OUTP OUTN VCAS ldd_switch
xpulse VDD VSS VBN DP DN DDP DDN PEA0 PEA1 PEA2 PE_OFF P PN ldd_pulse

* couplers, top plate on the output, 1.5 pF each
xcouplerp OUTP P sky130_fd_pr__cap_mim_m3_1 w=27 l=27 mf=1 m=1
xcouplern OUTN PN sky130_fd_pr__cap_mim_m3_1 w=27 l=27 mf=1 m=1
.ends ldd_core
