* Op-amp follower settling after a 0.2 V input step up and back down
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Vinput inp 0 pwl(0 0.5 100n 0.5 101n 0.7 1100n 0.7 1101n 0.5)
Cload out 0 2p
Xdut inp out out ibias vdd 0 opamp

* breakpoint grids, a bench element only: each drives a resistor of its own and no net of the circuit
Vgrid1 grid1 0 pulse(0 1 99n 0.25n 0.25n 0.25n 1n 102)
Rgrid1 grid1 0 1k
Vgrid2 grid2 0 pulse(0 1 1099n 0.25n 0.25n 0.25n 1n 102)
Rgrid2 grid2 0 1k

.control
* The time step is at most 2 ns, and a grid of breakpoints every 0.25 ns keeps it within 0.14 ns
* from 1 ns before each input step to 100 ns after it, the settling row's limit. At tt_cold, where a
* ringing lobe of the fall reaches 0.94 of the band, the settling read 34.766 ns against 34.764 ns
* with everything a fifth as wide (a 0.05 ns grid and at most 0.4 ns between), 34.774 ns with a
* 0.1 ns step everywhere and 38.25 ns with 0.5 ns, whose lobe left the band. Halves shorter than
* 1 us move the final value by more than a tenth of the band: with 400 ns halves the settling at
* ss_hot read 49.85 ns against 48.88 ns. All these runs were signoff sim's decks for the netlists of
* 6b2b8d6, with only the time step, the grid or the halves changed, run outside CI.
tran 0.25n 2100n 0 2n

* final values at the end of each half
meas tran final_low find v(out) at = 100n
meas tran final_high find v(out) at = 1100n
meas tran final_end find v(out) at = 2100n

* band of 0.1 % of the output step
let band = 1e-3 * (final_high - final_low)
let rise_error = abs(v(out) - final_high)
let fall_error = abs(v(out) - final_end)
meas tran rise_settled when rise_error = $&band fall = last from = 100n to = 1100n
meas tran fall_settled when fall_error = $&band fall = last from = 1100n to = 2100n

let settle_ns = 1e9 * max(rise_settled - 100n, fall_settled - 1100n)
echo "settle_ns = $&settle_ns"
.endc
.end
