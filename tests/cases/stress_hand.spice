* one sg13_lv_nmos with every terminal on a port, for the hand-calculated stress case
.subckt STRESS_HAND B S G D
XM1 D G S B sg13_lv_nmos w=1.0u l=0.13u
.ends STRESS_HAND
