* Sampler and op-amp follower as a track-and-hold: nine held levels at 1 MS/s, jumps in hold and in track
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Cload out 0 2p
Xdut vin vhold clk vdd 0 sampler
Xbuffer vhold out out ibias vdd 0 opamp

* track from 101 ns in each period of 1 us, hold from 601 ns
Vclk clk 0 pulse(0 {vdd} 100n 1n 1n 499n 1000n)

* VIN enters 0.9 V during the first hold, with the hold node still at 0.4 V from its initial
* condition; then samples 0 to 9: 0.9 V, with a step to 0.4 V 100 ns into its track phase and back
* 100 ns later, then 0.4 V and 0.9 V entered in hold, then the seven inner levels out of order
Vin vin 0 pwl(0 0.4 50n 0.4 51n 0.9 200n 0.9 201n 0.4 300n 0.4 301n 0.9 800n 0.9 801n 0.4
+ 1800n 0.4 1801n 0.9 2800n 0.9 2801n 0.65 3800n 0.65 3801n 0.4625 4800n 0.4625 4801n 0.8375
+ 5800n 0.8375 5801n 0.525 6800n 0.525 6801n 0.775 7800n 0.775 7801n 0.5875 8800n 0.5875 8801n 0.7125)

.ic v(vhold)=0.4
.nodeset v(out)=0.4

* Gear integration with a tighter relative tolerance: at the default 1e-3 the run at ff_cold
* stopped on a too small time step at the op-amp's IBIAS node on a track edge, and at 5e-4 the
* schematic with the 25.5 um boost plate stopped the same way at tt on the hold edge at 6.6 us
.option method=gear reltol=2e-4

.control
* the nine levels at a coarse step
tran 1n 10100n 0 1n

* the datasheet's waveform plot reads this from the run folder
set wr_singlescale
set wr_vecnames
wrdata th_waveforms.txt v(vin) v(xdut.gate) v(vhold) v(out) v(clk)

* the counted sample of each level and its input
compose samples values 1 2 3 4 5 6 7 8 9
compose levels values 0.4 0.9 0.65 0.4625 0.8375 0.525 0.775 0.5875 0.7125
let held = levels * 0
let pedestal_mv = 0
let droop_mv = 0
let index = 0
while index < 9
  let edge = samples[index] * 1u + 600n
  let before = edge - 1n
  let settled = edge + 100n
  let late = edge + 499n
  meas tran out_before find v(out) at = $&before
  meas tran out_settled find v(out) at = $&settled
  meas tran out_late find v(out) at = $&late
  let held[index] = out_settled
  let step = abs(out_settled - out_before) * 1e3
  let signed_step = (out_settled - out_before) * 1e3
  echo "step_$&index = $&signed_step"
  let change = abs(out_late - out_settled) * 1e3 * 500 / 399
  let pedestal_mv = pedestal_mv + (step gt pedestal_mv) * (step - pedestal_mv)
  let droop_mv = droop_mv + (change gt droop_mv) * (change - droop_mv)
  let index = index + 1
end

* endpoint line through 0.4 V and 0.9 V
let slope = (held[1] - held[0]) / (levels[1] - levels[0])
let gain_error_pct = (slope - 1) * 100
let inl_mv = 0
let index = 2
while index < 9
  let distance = abs(held[index] - held[0] - slope * (levels[index] - levels[0])) * 1e3
  let inl_mv = inl_mv + (distance gt inl_mv) * (distance - inl_mv)
  let index = index + 1
end

* the 0.9 V reached by the steps within track against the 0.9 V entered in hold
meas tran first_held find v(out) at = 700n
let follow_mv = abs(first_held - held[1]) * 1e3

echo "inl_mv = $&inl_mv"
echo "gain_error_pct = $&gain_error_pct"
echo "droop_mv = $&droop_mv"
echo "pedestal_mv = $&pedestal_mv"
echo "follow_mv = $&follow_mv"
.endc
.end
