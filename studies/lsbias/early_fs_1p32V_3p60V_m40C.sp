* LSBIAS_X1 early bench, fs_1p32V_3p60V_m40C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_fs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_fs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp -40
.param vdd=1.32
.param vddq=3.6
.include ../../cells/LSUP_X1.spice
.include ../../cells/LSBIAS_X1.spice
.include early.cir
.end
