import importlib.util
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
spec = importlib.util.spec_from_file_location("lump", os.path.join(ROOT, "layout", "lump.py"))
lump = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lump)

NFET = "sky130_fd_pr__nfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def netlist(*lines, ports="lo0 vref vss"):
    return [f".subckt canceller {ports}", *lines, ".ends canceller"]


def arms_of(lines):
    return {line.split()[2]: float(line.split()[3]) for line in lines if line.startswith("Rarm_")}


def devices_of(lines):
    return [line for line in lines if line.startswith("X")]


def test_two_fingers_behind_a_ladder_become_one_device_on_one_arm():
    print("checking a switch whose two fingers sit 3 and 5 ohm down a port's wire")
    lines, _ = lump.lump(netlist(
        "R1 vref vref__a 3", "R2 vref__a vref__b 2",
        f"X1 vref__a g d vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.15",
        f"X2 vref__b g d vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.15"), ["vref"])
    arms = arms_of(lines)
    assert len(arms) == 1
    # the fingers tied: 3 ohm to the first, the second 2 ohm beyond it on the same tie
    assert list(arms.values())[0] == pytest.approx(3.0, rel=1e-3)
    merged = lump.reducer.reduce(lines)
    assert len(devices_of(merged)) == 1
    assert "nf=2" in devices_of(merged)[0]


def test_capacitor_is_the_root_of_a_net_without_a_pin():
    print("checking Cs as the root of its net, 4 ohm to the sampler and 7 to the share switch")
    lines, _ = lump.lump(netlist(
        f"X0 cs0__c vss {MIM} w=56 l=56", "R1 cs0__c cs0__s 4", "R2 cs0__c cs0__b 7",
        f"X1 xs lo0 cs0__s vss {NFET} ad=1 pd=4 as=1 ps=4 w=60 l=0.15",
        f"X2 top lo1 cs0__b vss {NFET} ad=1 pd=4 as=1 ps=4 w=1.26 l=0.15"), ["cs0"])
    assert sorted(arms_of(lines).values()) == pytest.approx([4.0, 7.0], rel=1e-3)
    mim = [line for line in devices_of(lines) if MIM in line][0]
    assert mim.split()[1] == "cs0"


def test_gate_arm_gives_the_drawn_delay():
    print("checking a gate 100 ohm down its phase: arm = delay / gate capacitance = 100 ohm")
    width = 50e-15 / lump.wiring.GATE_F_PER_UM
    lines, _ = lump.lump(netlist("R1 lo0 lo0__a 100", f"X1 d lo0__a s vss {NFET} w={width} l=0.15"), ["lo0"])
    assert list(arms_of(lines).values()) == pytest.approx([100.0], rel=0.05)


@pytest.mark.parametrize("order", [(30, 300), (300, 30)])
def test_gate_arm_takes_its_latest_finger(order):
    print(f"checking fingers {order[0]} and {order[1]} ohm down the phase, in both orders")
    width = 50e-15 / lump.wiring.GATE_F_PER_UM
    source = netlist(f"R1 lo0 lo0__a {order[0]}", f"R2 lo0 lo0__b {order[1]}",
                     f"X1 d lo0__a s vss {NFET} w={width} l=0.15", f"X2 d lo0__b s vss {NFET} w={width} l=0.15")
    lines, _ = lump.lump(source, ["lo0"])
    late = lump.wiring.delays(lump.wiring.Netlist(source), "lo0", "lo0", ["lo0__a", "lo0__b"])
    # the later finger's delay over both fingers' gate capacitance: about 300 ohm x 50 fF over 100 fF
    assert max(late.values()) == pytest.approx(15e-12, rel=0.1)
    assert list(arms_of(lines).values()) == pytest.approx([max(late.values()) / 100e-15], rel=1e-5)


def test_other_nets_become_one_node_and_lose_their_resistors():
    print("checking that a net not lumped is merged as in the capacitance-only netlist")
    lines, _ = lump.lump(netlist(
        "R1 vref vref__a 3", "R2 d__x d__y 9", "C1 d__x vss 1e-15",
        f"X1 vref__a g d__y vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.15"), ["vref"])
    assert not [line for line in lines if line.startswith("R") and not line.startswith("Rarm_")]
    assert "C1 d vss 1e-15" in lines
    assert devices_of(lines)[0].split()[3] == "d"


def test_net_that_is_missing_fails():
    print("checking a lumped net with no device")
    with pytest.raises(lump.LumpError):
        lump.lump(netlist("R1 vref vref__a 3", f"X1 vref__a g d vss {NFET} w=2 l=0.15"), ["cs9"])


def test_garbled_line_fails():
    print("checking a resistor without a value")
    with pytest.raises(lump.wiring.WiringError):
        lump.lump(netlist("R1 vref vref__a", f"X1 vref__a g d vss {NFET} w=2 l=0.15"), ["vref"])


def test_net_not_joined_to_its_root_fails():
    print("checking a switch that no resistor joins to the pin")
    with pytest.raises(lump.wiring.WiringError):
        lump.lump(netlist("R1 vref vref__a 3", f"X1 vref__b g d vss {NFET} w=2 l=0.15"), ["vref"])


def test_net_without_a_pin_and_two_capacitors_fails():
    print("checking a net whose root is not one capacitor or resistor")
    with pytest.raises(lump.LumpError):
        lump.lump(netlist(f"X0 cs0__c vss {MIM} w=56 l=56", f"X9 cs0__d vss {MIM} w=5 l=5", "R1 cs0__c cs0__s 4",
                          "R2 cs0__c cs0__d 1", f"X1 xs lo0 cs0__s vss {NFET} w=60 l=0.15"), ["cs0"])
