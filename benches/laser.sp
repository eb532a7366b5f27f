* bench load: bare dfb laser die with its bond wires, pad and bias tee
* v(imon) reads the die current in mA

.subckt ldd_laser VLD PAD IMON
lanode VLD anode 1n
ddie anode die laserdiode
vdie die dieres 0
rdie dieres cathode 10
lcathode cathode PAD 1n
cpad PAD 0 0.5p

* bias tee, 20 mA through a ferrite bead
lbead PAD bias 1u
rbead PAD bias 600
cbias bias 0 2p
ibias bias 0 20m

bmonitor IMON 0 v={1000*i(vdie)}

* n and is give 1.10 V at 30 mA and 27 C
.model laserdiode d(n=2 is=1.73e-11)
.ends ldd_laser
