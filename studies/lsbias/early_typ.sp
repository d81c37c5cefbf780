* LSBIAS_X1 early bench, typ_1p20V_3p30V_25C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 25
.param vdd=1.2
.param vddq=3.3
.include ../../cells/LSUP_X1.spice
.include ../../cells/LSBIAS_X1.spice
.include early.cir
.end
