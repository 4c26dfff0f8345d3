# The boosted node's extracted capacitance against the sizing's allowance.

import pytest

from blocks.sampler import parasitics
from blocks.sampler.parasitics import ParasiticError, read, report

# a hand-written extraction: 2 + 3 fF to VSS, 1.5 fF to BOTTOM, 0.5 fF to CLKB, and 4 fF between GATE and TOP
NETLIST = """* extracted
Cw0 gate VSS 2e-15
Cw1 VSS top 3f
Cw2 bottom gate 1.5e-15
Cw3 top CLKB 0.5e-15
Cw4 gate top 4e-15
Cw5 VSS VIN 9e-15
Mx1 a b c d sg13_lv_nmos w=1u l=0.13u
"""


def test_sum_by_hand():
    boosted = read(NETLIST)
    assert boosted.far == pytest.approx({"VSS": 5.0, "BOTTOM": 1.5, "CLKB": 0.5})
    assert boosted.total == pytest.approx(7.0)
    assert boosted.following == pytest.approx(1.5) and boosted.fixed == pytest.approx(5.5)


@pytest.mark.parametrize("line", ["Cw9 gate VDD 2e-15", "Cw9 VDD gate 2e-15"])
def test_either_net_order_counts_once(line):
    boosted = read(NETLIST + line + "\n")
    assert boosted.far["VDD"] == pytest.approx(2.0) and boosted.total == pytest.approx(9.0)


@pytest.mark.parametrize("extra, within", [(-0.1, True), (0.1, False)])
def test_just_past_the_wiring_allowance(extra, within):
    boosted = read(NETLIST)
    ok, lines = report(boosted, (20.0, 10.0, 7.0 - extra))
    assert ok is within
    assert ("within" if within else "over by 0.1 fF") in lines[-1]


def test_capacitor_without_a_value_fails():
    with pytest.raises(ParasiticError, match="line 2"):
        read("* x\nCw0 gate VSS\n" + NETLIST)


def test_garbled_value_fails():
    with pytest.raises(ParasiticError, match="not a capacitance"):
        read(NETLIST + "Cw9 gate VDD two\n")


def test_netlist_without_the_boosted_nets_fails():
    with pytest.raises(ParasiticError, match="no capacitor on GATE, TOP"):
        read("Cw0 a b 1f\n")


def test_missing_netlist_fails(tmp_path, capsys):
    assert parasitics.main([str(tmp_path / "none.spice")]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_committed_sizing_states_its_allowance():
    allowed, well, wiring = parasitics.allowance()
    assert allowed == pytest.approx(well + wiring, abs=0.11)
