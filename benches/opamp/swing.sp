* Op-amp open-loop output swing from a DC sweep of the differential input
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Cload out 0 2p

* differential input around a 0.6 V common mode
Vcommon common 0 0.6
Vdifferential differential 0 0
Eplus inp common differential 0 0.5
Eminus inn common differential 0 -0.5
Xdut inp inn out ibias vdd 0 opamp

.control
* The coarse sweep finds the inputs that put the output at 50 mV and 1.15 V, offset included,
* so that the fine sweep spends its points on the gain region. At ss_hot, 100 uV and 1600 points read
* 0.742197 V against 0.742167 V with a fifth of both spacings (20 uV, 8000 points) and 0.742163 V
* at 10 uV and 8000 points, in a fifth of the latter's time (signoff sim's ss_hot deck for the
* netlists of 6b2b8d6 with the spacings changed, run outside CI).
dc vdifferential -20m 20m 100u
meas dc input_low when v(out) = 0.05 rise = 1
meas dc input_high when v(out) = 1.15 rise = 1
let input_step = (input_high - input_low) / 1600
dc vdifferential $&input_low $&input_high $&input_step

* output range within 6 dB of the peak gain
let gain = deriv(v(out))
let half_peak = vecmax(gain) / 2
meas dc output_low find v(out) when gain = $&half_peak rise = 1
meas dc output_high find v(out) when gain = $&half_peak fall = last
let swing_v = output_high - output_low
echo "swing_v = $&swing_v"
.endc
.end
