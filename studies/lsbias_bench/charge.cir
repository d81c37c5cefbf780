* LSBIAS_X1 with VBIAS held by a source, for the current into VBIAS and its capacitance
vvdd vdd 0 {vdd}
vvddq vddq 0 {vddq}
vhold vbias 0 dc 0 ac 1
xbias vbias vdd vddq 0 LSBIAS_X1
