* small-signal capacitance on VBIAS, cell alone, and of each decap alone at the same bias
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}
xbias vbias vdd vddq 0 LSBIAS_X1
iprobe 0 vbias dc 0 ac 1

* XMCD and XMCS of LSBIAS_X1, and the whole decap on VDD of the earlier cell
vgd gd 0 dc 2.4 ac 1
vpd pd 0 dc 1.2
xcapd pd gd pd 0 sg13_hv_nmos w=15.6u l=5u ng=4
vgs gs 0 dc 2.4 ac 1
xcaps 0 gs 0 0 sg13_hv_nmos w=9.2u l=5u ng=2
vgw gw 0 dc 2.4 ac 1
vpw pw 0 dc 1.2
xcapw pw gw pw 0 sg13_hv_nmos w=26u l=5u ng=4

.control
* VDD up, then VDD off as it is before VDD rises with VDDQ up
op
let vbias_v = v(vbias)
set vdd_on = $&v(vdd)
set vbias_on = $&vbias_v
alter vdd dc = 0
op
let vbias_off_v = v(vbias)
set vbias_off = $&vbias_off_v

* each decap alone at the cell's bias, first with VDD up (1), then with VDD off (0)
foreach up 1 0
  let plate = $up*$vdd_on
  let gate = $up*$vbias_on + (1 - $up)*$vbias_off
  alter vdd dc = $&plate
  alter vpd dc = $&plate
  alter vpw dc = $&plate
  alter vgd dc = $&gate
  alter vgs dc = $&gate
  alter vgw dc = $&gate
  echo "VDD $&plate V, VBIAS $&gate V"
  ac lin 1 10meg 10meg
  let c_vbias_ff = imag(1/v(vbias))/(2*pi*10e6)*1e15
  let c_xmcd_ff = -imag(i(vgd))/(2*pi*10e6)*1e15
  let c_xmcd_plate_ff = imag(i(vpd))/(2*pi*10e6)*1e15
  let c_xmcs_ff = -imag(i(vgs))/(2*pi*10e6)*1e15
  let c_whole_ff = -imag(i(vgw))/(2*pi*10e6)*1e15
  let c_whole_plate_ff = imag(i(vpw))/(2*pi*10e6)*1e15
  let c_decap_ff = c_xmcd_ff + c_xmcs_ff
  let c_rest_ff = c_vbias_ff - c_decap_ff
  print c_vbias_ff c_decap_ff c_xmcd_ff c_xmcd_plate_ff c_xmcs_ff c_rest_ff c_whole_ff c_whole_plate_ff
  set c_xmcd_{$up} = $&c_xmcd_ff
  set c_xmcd_plate_{$up} = $&c_xmcd_plate_ff
  set c_xmcs_{$up} = $&c_xmcs_ff
  set c_rest_{$up} = $&c_rest_ff
  set c_whole_{$up} = $&c_whole_ff
  set c_whole_plate_{$up} = $&c_whole_plate_ff

  * the cell's own small-signal gain from VDD to VBIAS, with every device in it
  alter iprobe acmag = 0
  alter vdd acmag = 1
  ac lin 1 10meg 10meg
  let gain = real(v(vbias))
  print gain
  set gain_{$up} = $&gain
  alter vdd acmag = 0
  alter iprobe acmag = 1
end

* step of VBIAS when VDD rises from off, from the capacitive divider, with each capacitance
* taken as the mean of its values before and after the rise
let c_vdd_ff = ($c_xmcd_plate_1 + $c_xmcd_plate_0)/2
let c_vss_ff = ($c_xmcd_1 + $c_xmcd_0 + $c_xmcs_1 + $c_xmcs_0)/2 - c_vdd_ff
let c_rest_ff = ($c_rest_1 + $c_rest_0)/2
let step_v = c_vdd_ff/(c_vdd_ff + c_vss_ff + c_rest_ff)*$vdd_on
let c_whole_vdd_ff = ($c_whole_plate_1 + $c_whole_plate_0)/2
let c_whole_vss_ff = ($c_whole_1 + $c_whole_0)/2 - c_whole_vdd_ff
let step_whole_v = c_whole_vdd_ff/(c_whole_vdd_ff + c_whole_vss_ff + c_rest_ff)*$vdd_on
print c_vdd_ff c_vss_ff c_rest_ff step_v
print c_whole_vdd_ff c_whole_vss_ff step_whole_v
let step_gain_v = ($gain_1 + $gain_0)/2*$vdd_on
print step_gain_v
.endc
