* Unit ratios of two regression arrays, drains and gates held at one bias
* three_device_nmos: A, B and C share S; B is a diode, so every gate and drain sits at 0.6 V
Vg g 0 0.6
Vna na 0 0.6
Vnb nb 0 0.6
Vnc nc 0 0.6
Xnmos g na 0 nb nc 0 three_device_nmos

* three_row_pmos: every gate and drain 0.7 V below the supply
Vdd vdd 0 {vdd}
Vpg pg 0 {vdd - 0.7}
Vpa pa 0 {vdd - 0.7}
Vpb pb 0 {vdd - 0.7}
Vpc pc 0 {vdd - 0.7}
Xpmos pg pa vdd pg pb vdd pc three_row_pmos

.control
op
let nmos_c_to_a = i(vnc) / i(vna)
let nmos_b_to_a = i(vnb) / i(vna)
let pmos_a_to_c = i(vpa) / i(vpc)
let pmos_b_to_c = i(vpb) / i(vpc)
echo "nmos_c_to_a = $&nmos_c_to_a"
echo "nmos_b_to_a = $&nmos_b_to_a"
echo "pmos_a_to_c = $&pmos_a_to_c"
echo "pmos_b_to_c = $&pmos_b_to_c"
.endc
.end
