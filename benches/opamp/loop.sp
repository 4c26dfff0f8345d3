* Op-amp loop gain in unity-gain feedback, double injection at the inverting input
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Vinput inp 0 0.6
Cload out 0 2p

* loop probe between OUT and INN
Vinject inject out dc 0 ac 1
Iinject 0 inject dc 0 ac 0
Vforward inject inn dc 0
Xdut inp inn out ibias vdd 0 opamp

.control
ac dec 100 1 1g
let voltage_ratio = -v(out) / v(inject)

alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 100 1 1g
let current_ratio = i(vinject) / i(vforward)

* Middlebrook: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
let loop_gain = (ac1.voltage_ratio * current_ratio - 1) / (ac1.voltage_ratio + current_ratio + 2)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
let margin = 180 + phase_deg
let frequency_mhz = real(frequency) / 1e6

* the datasheet's Bode plot reads this from the run folder
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt gain_db phase_deg

meas ac dc_gain_db find gain_db at = 10
meas ac ugb_mhz find frequency_mhz when gain_db = 0 fall = 1
meas ac pm_deg find margin when gain_db = 0 fall = 1
.endc
.end
