* LSBIAS_X1 early bench, ff_1p32V_3p60V_125C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.temp 125
.param vdd=1.32
.param vddq=3.6
.include ../../cells/LSUP_X1.spice
.include ../../cells/LSBIAS_X1.spice
.include early.cir
.end
