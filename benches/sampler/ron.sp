* Sampler on-resistance from VIN to VHOLD late in track, eleven input levels from 0.4 V to 0.9 V
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 499n 1n 1n 499n 1000n)
Vin vin 0 pwl(0 0.40 1200n 0.40 1201n 0.45 2200n 0.45 2201n 0.50 3200n 0.50 3201n 0.55 4200n 0.55
+ 4201n 0.60 5200n 0.60 5201n 0.65 6200n 0.65 6201n 0.70 7200n 0.70 7201n 0.75 8200n 0.75
+ 8201n 0.80 9200n 0.80 9201n 0.85 10200n 0.85 10201n 0.90)
Itest vhold 0 10u
Xdut vin vhold clk vdd 0 sampler

* Gear integration: under the trapezoidal rule, the run with the boost well on VDD stopped at
* ss_cold on a too small time step at the first clock edge; the tolerance is the th bench's
.option method=gear reltol=5e-4

.control
tran 0.2n 11000n 0 0.2n

* the input steps in hold; each level is read 9 ns before the end of its track phase
let ron_max = 0
let ron_min = 1e9
let ron_sum = 0
let level = 0
while level < 11
  let late = level * 1u + 990n
  meas tran input find v(vin) at = $&late
  meas tran held find v(vhold) at = $&late
  let ron = (input - held) / 10u
  echo "ron_$&level = $&ron"
  let ron_sum = ron_sum + ron
  if ron > ron_max
    let ron_max = ron
  end
  if ron < ron_min
    let ron_min = ron
  end
  let level = level + 1
end

let ron_max_ohm = ron_max
let ron_flat_pct = 100 * (ron_max - ron_min) / (ron_sum / 11)
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_flat_pct = $&ron_flat_pct"
.endc
.end
