* Op-amp as a unity-gain follower: offset and supply current at the operating point
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Vinput inp 0 0.6
Cload out 0 2p

* The operating point starts with the output at the input. Without it, one mismatch sample at tt_cold
* settled on a false solution 587 mV off, drawing 1.7 A from the supply with both Rc segments past
* the voltage range of their model.
.nodeset v(out)=0.6
Xdut inp out out ibias vdd 0 opamp

.control
op
let vos_mv = 1000 * (v(out) - v(inp))
let idd_ua = -1e6 * i(vdd)
echo "vos_mv = $&vos_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
