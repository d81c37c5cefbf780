* LSBIAS_X1 whose last chain device lost its model name and gained a stray value
.subckt LSBIAS_X1 VBIAS VDD VDDQ VSS
* current source, gates on VDD
* 18 series devices of 9 um hold the source under 100 nA at the cold end; the kit's hv pmos
* parameters stop at 10 um of length
XMS1 S1 VDD VDDQ VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS2 S2 VDD S1 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS3 S3 VDD S2 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS4 S4 VDD S3 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS5 S5 VDD S4 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS6 S6 VDD S5 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS7 S7 VDD S6 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS8 S8 VDD S7 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS9 S9 VDD S8 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS10 S10 VDD S9 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS11 S11 VDD S10 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS12 S12 VDD S11 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS13 S13 VDD S12 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS14 S14 VDD S13 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS15 S15 VDD S14 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS16 S16 VDD S15 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS17 S17 VDD S16 VDDQ sg13_hv_pmos w=0.15u l=9u ng=1
XMS18 VBIAS VDD S17 VDDQ w=0.15u l=9u ng=1 0.3p
* diode to VDD, three in series, NWell on VBIAS
* biased near its zero temperature coefficient point, so VBIAS - VDD holds over temperature
XMP1 D1 VDD VBIAS VBIAS sg13_hv_pmos w=0.15u l=8.5u ng=1
XMP2 D2 VDD D1 VBIAS sg13_hv_pmos w=0.15u l=8.5u ng=1
XMP3 VDD VDD D2 VBIAS sg13_hv_pmos w=0.15u l=8.5u ng=1
* decap, split between VDD and VSS
* a share on VSS lands VBIAS near its final value when VDD rises with VDDQ already up
* the larger share stays on VDD, so VBIAS still falls with VDD
XMCD VDD VBIAS VDD VSS sg13_hv_nmos w=15.6u l=5u ng=4
XMCS VSS VBIAS VSS VSS sg13_hv_nmos w=9.2u l=5u ng=2
.ends LSBIAS_X1
