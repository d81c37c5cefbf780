* small-signal capacitance on VBIAS, cell alone
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}
xbias vbias vdd vddq 0 LSBIAS_X1
iprobe 0 vbias dc 0 ac 1

* decap device alone at the same bias
vgate gate 0 dc 2.4 ac 1
xcap vdd gate vdd 0 sg13_hv_nmos w=26u l=5u ng=4

.control
op
let vbias_v = v(vbias)
alter vgate dc = $&vbias_v
ac lin 1 10meg 10meg
let c_vbias_ff = imag(1/v(vbias))/(2*pi*10e6)*1e15
let c_decap_ff = -imag(i(vgate))/(2*pi*10e6)*1e15
print op1.vbias_v c_vbias_ff c_decap_ff
.endc
