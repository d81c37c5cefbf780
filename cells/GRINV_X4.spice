* GRINV_X4 3.3 V inverter, Y = !A on VDDQ, each device in a double guard ring
.subckt GRINV_X4 A Y VDD VDDQ VSS
XMN Y A VSS VSS sg13_hv_nmos w=4.0u l=0.45u
XMP Y A VDDQ VDDQ sg13_hv_pmos w=8.0u l=0.45u
.ends GRINV_X4
