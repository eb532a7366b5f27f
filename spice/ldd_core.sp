* ldd_core: output switch, pulse stage, couplers and snubbers (the drawn core)

.subckt ldd_core VDD VSS VLD GP GN TAIL DP DN DDP DDN PEA0 PEA1 PEA2 PE_OFF VBN OUTP OUTN VCAS
xswitch VDD VSS VLD GP GN TAIL OUTP OUTN VCAS ldd_switch
xpulse VDD VSS VBN DP DN DDP DDN PEA0 PEA1 PEA2 PE_OFF P PN ldd_pulse

* couplers, 2.7 pF each as two 24.7 by 26.7 um units, top plate on the output
xcouplerp OUTP P sky130_fd_pr__cap_mim_m3_1 w=24.7 l=26.7 mf=2 m=2
xcouplern OUTN PN sky130_fd_pr__cap_mim_m3_1 w=24.7 l=26.7 mf=2 m=2

* snubbers, 150 ohm and 2.5 pF to VDD, two 24.7 um units each
* The resistor is above the loop impedance, because a lighter snubber speeds
* the laser's fall; the 500 um cascodes make up the damping it gives away.
xsnubcp OUTP SNUBP sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7 mf=2 m=2
xsnubrp SNUBP VDD sky130_fd_pr__res_generic_po w=10 l=31.1 m=1
xsnubcn OUTN SNUBN sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7 mf=2 m=2
xsnubrn SNUBN VDD sky130_fd_pr__res_generic_po w=10 l=31.1 m=1
.ends ldd_core
