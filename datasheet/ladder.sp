hinread reference ladder: VREF at every code, DC
* One ladder for each code, awake, with PRE_B low so the plate sits on VDD as between reads.
* VREF carries only gates in the macro, so it is left unloaded here.
.option num_threads=1

Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0

xcode0 low low low low low vref0 vdd 0 hinread_ladder
xcode1 high low low low low vref1 vdd 0 hinread_ladder
xcode2 low high low low low vref2 vdd 0 hinread_ladder
xcode3 high high low low low vref3 vdd 0 hinread_ladder
xcode4 low low high low low vref4 vdd 0 hinread_ladder
xcode5 high low high low low vref5 vdd 0 hinread_ladder
xcode6 low high high low low vref6 vdd 0 hinread_ladder
xcode7 high high high low low vref7 vdd 0 hinread_ladder

.control
op
let ladder_ua = -i(Vdd) / 8 * 1e6
echo "ladder_ua = $&ladder_ua"
let vref_code0_mv = v(vref0) * 1e3
echo "vref_code0_mv = $&vref_code0_mv"
let vref_code1_mv = v(vref1) * 1e3
echo "vref_code1_mv = $&vref_code1_mv"
let vref_code2_mv = v(vref2) * 1e3
echo "vref_code2_mv = $&vref_code2_mv"
let vref_code3_mv = v(vref3) * 1e3
echo "vref_code3_mv = $&vref_code3_mv"
let vref_code4_mv = v(vref4) * 1e3
echo "vref_code4_mv = $&vref_code4_mv"
let vref_code5_mv = v(vref5) * 1e3
echo "vref_code5_mv = $&vref_code5_mv"
let vref_code6_mv = v(vref6) * 1e3
echo "vref_code6_mv = $&vref_code6_mv"
let vref_code7_mv = v(vref7) * 1e3
echo "vref_code7_mv = $&vref_code7_mv"
.endc
.end
