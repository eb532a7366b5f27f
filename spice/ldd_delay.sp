* ldd_delay: interpolated tap line for D, two short cells and an output cell for DD

.subckt ldd_delay VDD VSS VBN INP INN DLY0 DLY1 DLY2 DP DN DDP DDN

* taps T0, T1 and T2, two cells apart
xtap1 VDD VSS VBN INP INN A1P A1N ldd_dcell
xtap2 VDD VSS VBN A1P A1N T1P T1N ldd_dcell
xtap3 VDD VSS VBN T1P T1N A3P A3N ldd_dcell
xtap4 VDD VSS VBN A3P A3N T2P T2N ldd_dcell

* T1 drives one mux input more than T2, which would shorten the second
* spacing by about a fifth
xload2 VSS T2P T2N ldd_dload

* DLY2 picks the tap pair, DLY1 and DLY0 blend the pair in quarters
xearly VDD VSS VBN DLY2 INP INN T1P T1N EP EN ldd_dmux
xlate VDD VSS VBN DLY2 T1P T1N T2P T2N LP LN ldd_dmux
xblend VDD VSS VBN DLY0 DLY1 EP EN LP LN DP DN ldd_dint

* pulse width
xwidth1 VDD VSS VBN DP DN W1P W1N ldd_dwidth
xwidth2 VDD VSS VBN W1P W1N WP WN ldd_dwidth
xdd VDD VSS VBN VSS VSS WP WN WP WN DDP DDN ldd_dint
.ends ldd_delay
