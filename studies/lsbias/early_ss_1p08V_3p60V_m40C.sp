* LSBIAS_X1 early bench, ss_1p08V_3p60V_m40C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.temp -40
.param vdd=1.08
.param vddq=3.6
.include ../../cells/LSUP_X1.spice
.include ../../cells/LSBIAS_X1.spice
.include early.cir
.end
