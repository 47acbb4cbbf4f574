import pathlib

import pytest

from sirocco import netlist

CASE = (pathlib.Path(__file__).parent / "cases" / "parallel_units.spice").read_text()


def subcircuit(text, name):
    lines = netlist.logical_lines(text)
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {name}"))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return lines[start + 1:end]


def test_three_units_become_one_device_of_three():
    text, units, devices = netlist.merge_parallel(CASE, "pair")
    assert (units, devices) == (5, 3)
    lines = subcircuit(text, "pair")
    merged = [line for line in lines if "m=3" in line.split()]
    assert len(merged) == 1
    words = merged[0].split()
    assert words[1:6] == ["D", "G", "S", "VSSA", "sky130_fd_pr__nfet_01v8"]
    assert "mult=3" in words
    assert "ad=0.2" in words and "pd=2" in words and "as=0.3" in words


def test_units_on_other_nets_or_sizes_stay_apart():
    text, _, _ = netlist.merge_parallel(CASE, "pair")
    lines = subcircuit(text, "pair")
    assert any(line.split()[1:5] == ["D", "G", "VSSA", "VSSA"] and "m=" not in line for line in lines)
    assert any("w=0.84" in line.split() and "m=" not in line for line in lines)
    assert "C0 D VSSA 1.5f" in lines


def test_other_subcircuits_untouched():
    text, _, _ = netlist.merge_parallel(CASE, "pair")
    assert subcircuit(text, "other") == subcircuit(CASE, "other")


def test_missing_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.merge_parallel(CASE, "nosuch")


def test_units_already_multiplied_fail():
    text = CASE.replace("X0 D G S VSSA sky130_fd_pr__nfet_01v8 ad=0.1", "X0 D G S VSSA sky130_fd_pr__nfet_01v8 m=2 ad=0.1")
    with pytest.raises(netlist.NetlistError):
        netlist.merge_parallel(text, "pair")
