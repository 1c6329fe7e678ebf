import pytest

from weir import pairs

NETLIST = """* extracted
.subckt other A B
Cw0 vx vss 9e-15
.ends
.subckt comparator_core XT VSS
X0 x1 x2 p1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 x1 VSS 2e-15
Cw1 x2 VSS 3e-15
Cw2 x1 x2 0.5e-15
Cw3 p1 VSS 1e-15
Cw4 p2 VSS 1e-15
Cw5 s VSS 4e-15
Cw6 r VSS 1e-15
Cw7 vx VSS 6e-15
Cw8 vr VSS 6e-15
Cw9 vx vr 1e-15
Cw10 po VSS 7e-15
Cw11 podummy VSS 7.25e-15
.ends
"""


def test_pair_totals_differences_and_coupling():
    rows = {row["pair"]: row for row in pairs.balance(pairs.capacitors(NETLIST))}
    assert rows["x1/x2"]["first_ff"] == pytest.approx(2.5)
    assert rows["x1/x2"]["second_ff"] == pytest.approx(3.5)
    assert rows["x1/x2"]["difference_ff"] == pytest.approx(-1.0)
    assert rows["x1/x2"]["between_ff"] == pytest.approx(0.5)
    assert rows["p1/p2"]["difference_ff"] == pytest.approx(0.0)
    assert rows["s/r"]["difference_ff"] == pytest.approx(3.0)
    assert rows["vx/vr"]["first_ff"] == pytest.approx(7.0)
    assert rows["vx/vr"]["between_ff"] == pytest.approx(1.0)
    assert rows["po/podummy"]["difference_ff"] == pytest.approx(-0.25)


def test_only_the_core_is_read():
    found = pairs.capacitors(NETLIST)
    assert ("vx", "vss", 9e-15) not in found
    assert len(found) == 12


def test_worst_pair_either_sign(tmp_path, capsys):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    pairs.report(path)
    assert "pair_imbalance_ff = 3.000" in capsys.readouterr().out
    path.write_text(NETLIST.replace("Cw5 s VSS 4e-15", "Cw5 s VSS 1e-15").replace("Cw6 r VSS 1e-15", "Cw6 r VSS 4e-15"))
    pairs.report(path)
    assert "pair_imbalance_ff = 3.000" in capsys.readouterr().out
    path.write_text(NETLIST.replace("Cw1 x2 VSS 3e-15", "Cw1 x2 VSS 6e-15"))
    pairs.report(path)
    assert "pair_imbalance_ff = 4.000" in capsys.readouterr().out


def test_a_missing_net_fails():
    with pytest.raises(ValueError, match="no wiring on podummy"):
        pairs.balance(pairs.capacitors(NETLIST.replace("Cw11 podummy VSS 7.25e-15\n", "")))


def test_garbled_input_fails():
    with pytest.raises(ValueError, match="not a capacitance"):
        pairs.capacitors(NETLIST.replace("1e-15\nCw4", "one\nCw4"))
    with pytest.raises(ValueError, match="two nets and a value"):
        pairs.capacitors(NETLIST.replace("Cw9 vx vr 1e-15", "Cw9 vx vr"))
    with pytest.raises(ValueError, match="no complete subcircuit"):
        pairs.capacitors(NETLIST.replace(".ends\n", "", 2).rsplit(".ends", 1)[0])
    with pytest.raises(ValueError, match="no complete subcircuit"):
        pairs.capacitors("")
