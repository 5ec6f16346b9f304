import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("reduce", os.path.join(ROOT, "layout", "reduce.py"))
reduce_module = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce_module)
reduce = reduce_module.reduce
NetlistError = reduce_module.NetlistError

NFET = "sky130_fd_pr__nfet_01v8_lvt"


def netlist(*body):
    return [".subckt cell a b g vss"] + list(body) + [".ends cell"]


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def test_fingers_merge_with_their_areas_on_the_right_nets():
    print("checking two fingers, one written source first")
    lines = reduce(netlist(f"X0 a g b vss {NFET} ad=1 pd=4 as=2 ps=6 w=5 l=0.15",
                           f"X1 b g a vss {NFET} ad=3 pd=8 as=0.5 ps=2 w=5 l=0.15"))
    merged = devices(lines)
    assert len(merged) == 1
    assert merged[0] == f"X0 a g b vss {NFET} ad=1.5 pd=6 as=5 ps=14 w=10 l=0.15 nf=2"


def test_fingers_of_other_gates_or_lengths_stay_apart():
    print("checking fingers that must not merge")
    lines = reduce(netlist(f"X0 a g b vss {NFET} ad=1 pd=4 as=1 ps=4 w=5 l=0.15",
                           f"X1 a b b vss {NFET} ad=1 pd=4 as=1 ps=4 w=5 l=0.15",
                           f"X2 a g b vss {NFET} ad=1 pd=4 as=1 ps=4 w=5 l=0.3"))
    assert len(devices(lines)) == 3


def test_shorted_dummy_goes_and_a_real_mim_stays():
    print("checking dummy capacitors")
    lines = reduce(netlist("X0 vss vss sky130_fd_pr__cap_mim_m3_1 l=6 w=6",
                           "X1 a vss sky130_fd_pr__cap_mim_m3_1 l=6 w=6"))
    assert devices(lines) == ["X1 a vss sky130_fd_pr__cap_mim_m3_1 l=6 w=6"]


def test_small_coupling_is_grounded_at_both_nets_and_large_one_kept():
    print("checking coupling capacitors")
    lines = reduce(netlist("C0 a b 0.4e-15", "C1 a g 0.3e-15", "C2 b g 2e-15", "C3 a vss 0.1e-15"))
    assert "C2 b g 2e-15" in lines and "C3 a vss 0.1e-15" in lines
    grounded = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("Cg")}
    assert grounded["a"] == pytest.approx(0.7e-15, abs=1e-21)
    assert grounded["b"] == pytest.approx(0.4e-15, abs=1e-21)
    assert grounded["g"] == pytest.approx(0.3e-15, abs=1e-21)
    assert lines.index("Cg0 a vss 7e-16") < lines.index(".ends cell")


def test_continuation_lines_are_read():
    print("checking continuation lines")
    lines = reduce(netlist(f"X0 a g b vss {NFET} ad=1 pd=4", "+ as=1 ps=4 w=5 l=0.15",
                           f"X1 a g b vss {NFET} ad=1 pd=4 as=1 ps=4 w=5 l=0.15"))
    assert devices(lines)[0].endswith("w=10 l=0.15 nf=2")


def test_garbled_inputs_fail():
    print("checking broken netlists")
    with pytest.raises(NetlistError):
        reduce(["X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"])
    with pytest.raises(NetlistError):
        reduce(netlist(f"X0 a g b vss {NFET} ad=1 pd=4 as=1 w=5 l=0.15"))
    with pytest.raises(NetlistError):
        reduce(netlist("C0 a b lots"))
    with pytest.raises(NetlistError):
        reduce(netlist(f"X0 a g vss {NFET} ad=1 pd=4 as=1 ps=4 w=5 l=0.15"))
    with pytest.raises(NetlistError):
        reduce([".subckt cell a", "C0 a vss 1e-15"])


collapse = reduce_module.collapse
CHANNEL = {"lo0", "lo1"}


def test_rc_extraction_keeps_only_the_channel_resistors():
    print("checking an RC extraction reduced to its channel's resistors")
    lines = reduce(collapse([
        ".subckt cell lo0 d vss",
        "Rw0 lo0 lo0__n1 10",
        "Rw1 lo0__n1 lo0__n2 20",
        "Rw2 lo0__n2 lo0__t1 5",
        "Rw3 lo0__t1 lo0__n2 5",
        "Rw4 lo0__n2 lo0__n9 100",
        "Rw5 d d__n1 50",
        "C0 lo0__n2 vss__a 1e-15",
        f"X0 d__n1 lo0__t1 vss__b vss__c {NFET} ad=1 pd=4 as=1 ps=4 w=5 l=0.15",
        f"X1 d lo0__t1 vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=5 l=0.15",
        ".ends cell",
    ], CHANNEL))
    assert lines == [
        ".subckt cell lo0 d vss",
        "Rw0 lo0 lo0__n2 30",
        "Rw2 lo0__n2 lo0__t1 2.5",
        "C0 lo0__n2 vss 1e-15",
        f"X0 d lo0__t1 vss vss {NFET} ad=2 pd=8 as=2 ps=8 w=10 l=0.15 nf=2",
        ".ends cell",
    ]


def test_fingers_on_different_channel_nodes_stay_apart():
    print("checking fingers whose gates sit at two ends of an LO track")
    lines = reduce(collapse(netlist(
        "Rw0 lo0__n1 lo0__t1 7",
        "Rw1 lo0__n1 lo0__t2 9",
        f"X0 a lo0__t1 b vss {NFET} ad=1 pd=4 as=1 ps=4 w=5 l=0.15",
        f"X1 a lo0__t2 b vss {NFET} ad=1 pd=4 as=1 ps=4 w=5 l=0.15",
    ), CHANNEL))
    assert len(devices(lines)) == 2
    assert "Rw0 lo0__t1 lo0__t2 16" in lines


def test_couplings_are_judged_by_their_nets_total():
    print("checking couplings spread over the nodes of a net")
    lines = reduce(collapse(netlist(
        "Rw0 lo0 lo0__n1 7",
        "C0 lo0 a__x 0.6e-15",
        "C1 lo0__n1 a__y 0.6e-15",
        "C2 lo1 a 0.4e-15",
        "C3 a__x a__y 3e-15",
    ), CHANNEL))
    assert "C0 lo0 a 0.6e-15" in lines and "C1 lo0__n1 a 0.6e-15" in lines
    assert not any(line.startswith("C2 ") or line.startswith("C3 ") for line in lines)
    grounded = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("Cg")}
    assert grounded == pytest.approx({"lo1": 0.4e-15, "a": 0.4e-15})


def test_garbled_rc_inputs_fail():
    print("checking broken RC netlists")
    with pytest.raises(NetlistError):
        collapse(netlist("Rw0 lo0__n1 a__n2 10"), CHANNEL)
    with pytest.raises(NetlistError):
        collapse(netlist("Rw0 lo0 lo0__n1"), CHANNEL)
    with pytest.raises(NetlistError):
        collapse(netlist("Rw0 lo0 lo0__n1 ten"), CHANNEL)
    with pytest.raises(NetlistError):
        collapse(netlist("Rw0 lo0 lo0__n1 0"), CHANNEL)
    with pytest.raises(NetlistError):
        collapse(netlist("D0 lo0 vss diode"), CHANNEL)
