* ldd_delay: fixed cell for D, four tuned cells for DD

.subckt ldd_delay VDD VSS VBN INP INN DLY0 DLY1 DLY2 DP DN DDP DDN

* fixed cell, every segment on the signal pair
xfix VDD VSS VBN VSS VSS INP INN DP DN ldd_dcell

* tuned cells
* Each DLY bit moves the tail of its own cells, so the steps add without
* interaction. The last cell drives the pulse pairs and gains about three
* times the delay of an inner cell, so DLY2 moves both of its segments.
xtune1 VDD VSS VBN DLY0 VSS DP DN A1P A1N ldd_dcell
xtune2 VDD VSS VBN DLY1 VSS A1P A1N A2P A2N ldd_dcell
xtune3 VDD VSS VBN DLY1 VSS A2P A2N A3P A3N ldd_dcell
xtune4 VDD VSS VBN DLY2 DLY2 A3P A3N DDP DDN ldd_dcell
.ends ldd_delay
