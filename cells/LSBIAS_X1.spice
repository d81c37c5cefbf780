* LSBIAS_X1 clamp gate bias for up to 8 LSUP_X1, VBIAS referred to VDD
.subckt LSBIAS_X1 VBIAS VDD VDDQ VSS
* current source, gates on VSS
* 32 series devices of 9 um keep the source under 100 nA at the cold end; the kit's hv pmos
* parameters stop at 10 um of length
XMS1 S1 VSS VDDQ VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS2 S2 VSS S1 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS3 S3 VSS S2 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS4 S4 VSS S3 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS5 S5 VSS S4 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS6 S6 VSS S5 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS7 S7 VSS S6 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS8 S8 VSS S7 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS9 S9 VSS S8 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS10 S10 VSS S9 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS11 S11 VSS S10 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS12 S12 VSS S11 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS13 S13 VSS S12 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS14 S14 VSS S13 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS15 S15 VSS S14 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS16 S16 VSS S15 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS17 S17 VSS S16 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS18 S18 VSS S17 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS19 S19 VSS S18 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS20 S20 VSS S19 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS21 S21 VSS S20 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS22 S22 VSS S21 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS23 S23 VSS S22 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS24 S24 VSS S23 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS25 S25 VSS S24 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS26 S26 VSS S25 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS27 S27 VSS S26 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS28 S28 VSS S27 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS29 S29 VSS S28 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS30 S30 VSS S29 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS31 S31 VSS S30 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS32 VBIAS VSS S31 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
* diode to VDD, three in series, NWell on VBIAS
* biased near its zero temperature coefficient point, so VBIAS - VDD holds over temperature
XMP1 D1 VDD VBIAS VBIAS sg13_hv_pmos w=0.15u l=7u ng=1
XMP2 D2 VDD D1 VBIAS sg13_hv_pmos w=0.15u l=7u ng=1
XMP3 VDD VDD D2 VBIAS sg13_hv_pmos w=0.15u l=7u ng=1
* decap to VDD
XMC VDD VBIAS VDD VSS sg13_hv_nmos w=26u l=5u ng=4
.ends LSBIAS_X1
