* library whose first subcircuit runs into the next without .ends, written for the tests
.subckt sg13g2_LevelUp vdd iovdd vss i o
Xn o i vss vss sg13_hv_nmos l=0.45um w=1.0um
Xp o i iovdd iovdd sg13_hv_pmos l=0.45um w=2.0um

.subckt other a y vss
Xn y a vss vss sg13_hv_nmos l=0.45um w=1.0um
.ends other
