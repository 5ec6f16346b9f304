import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("wiring", os.path.join(ROOT, "layout", "wiring.py"))
wiring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wiring)

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PORTS = "lo0 lo1 lo2 lo3 vg_ip vg_in vg_qp vg_qn vref tx vss"


def netlist(lines, ports=PORTS):
    return wiring.Netlist([f".subckt canceller {ports}"] + lines + [".ends canceller"])


def canceller(**wires):
    return netlist(canceller_lines(**wires))


def canceller_lines(lo=(100, 100, 100, 100), xs=(1, 1, 1, 1), cs=(2, 2, 2, 2), summing=(3, 3, 3, 3),
                    vref=4.0):
    """A small canceller: per path a phase track to its sampler's gate, a wire from Rx to the
    sampler, a Cs wire to one bank's share switch, and each wire ending in a contact resistor."""
    lines = [f"X0 tx xs__rx vss sky130_fd_pr__res_high_po w=22.92 l=5.21"]
    for k in range(4):
        other = (k + 1) % 4
        lines += [
            f"R{k}a lo{k} lo{k}__n {lo[k]}",
            f"R{k}b lo{k}__n lo{k}__g 1",
            f"R{k}c lo{k} lo{k}__h 50",
            f"R{k}d xs__rx xs__n{k} {xs[k]}",
            f"R{k}e xs__n{k} xs__t{k} 0.5",
            f"R{k}f cs{k}__t cs{k}__n 0.2",
            f"R{k}g cs{k}__n cs{k}__m {cs[k]}",
            f"R{k}h cs{k}__m cs{k}__b 0.3",
            f"X{k}s xs__t{k} lo{k}__g cs{k}__t vss {NFET} w=60 l=0.15",
            f"X{k}b xbia_t{k} lo{other}__h cs{k}__b vss {NFET} w=20 l=0.15",
        ]
    for k, net in enumerate(["vg_ip", "vg_in", "vg_qp", "vg_qn"]):
        lines += [f"R{net}a {net} {net}__n {summing[k]}", f"R{net}b {net}__n {net}__t 0.5",
                  f"X{net} xbib_xu{k}_ma pi{k} {net}__t vss {NFET} w=9 l=0.15"]
    lines += ["Rva vref vref__n " + str(vref), "Rvb vref__n vref__t 0.4",
              f"Xv xbqa_xu0_ma ui0 vref__t vss {NFET} w=2 l=0.15"]
    return lines


def test_delay_of_one_rc_section_is_its_time_constant():
    print("checking the delay of 100 ohm into 50 fF of gate")
    width = 50e-15 / wiring.GATE_F_PER_UM
    found = netlist(["R1 lo0 lo0__a 100", f"X1 d lo0__a s vss {NFET} w={width} l=0.15"])
    delay = wiring.delays(found, "lo0", "lo0", ["lo0__a"])["lo0__a"]
    assert delay == pytest.approx(5e-12, rel=0.05)


def test_resistance_of_series_and_parallel_wires():
    print("checking series and parallel resistors")
    found = netlist(["R1 vref vref__a 3", "R2 vref__a vref__b 5", "R3 vref vref__c 10",
                     "R4 vref vref__c 10"])
    values = wiring.resistances(found, "vref", "vref", {"far": {"vref__b"}, "pair": {"vref__c"}})
    assert values["far"] == pytest.approx(8.0)
    assert values["pair"] == pytest.approx(5.0)


def test_tied_fingers_act_in_parallel():
    print("checking a switch of two fingers on equal wires")
    found = netlist(["R1 vref vref__a 4", "R2 vref vref__b 4"])
    values = wiring.resistances(found, "vref", "vref", {"switch": {"vref__a", "vref__b"}})
    assert values["switch"] == pytest.approx(2.0)


def test_contacts_are_taken_off_the_wiring():
    print("checking that a switch's own contact is not counted as wiring")
    values = wiring.figures(canceller())
    assert values["xs_ohm"][0] == pytest.approx(1.0)
    assert values["summing_ohm"][0] == pytest.approx(3.0)
    assert values["vref_ohm"][0] == pytest.approx(4.0)
    assert values["cs_ohm"][0] == pytest.approx(2.0)


@pytest.mark.parametrize("slow", [0, 3])
def test_the_latest_sampler_and_the_spread_are_found_in_either_order(slow):
    print(f"checking a slow phase track on lo{slow}")
    tracks = [100] * 4
    tracks[slow] = 300
    values = wiring.figures(canceller(lo=tracks))
    late, where = values["lo_sample_delay_ps"]
    assert where == f"lo{slow}__g"
    spread = values["lo_sample_spread_ps"][0]
    assert spread == pytest.approx(late - wiring.figures(canceller())["lo_sample_delay_ps"][0], rel=0.05)
    assert spread > 10


@pytest.mark.parametrize("order", [(1.0, 2.5), (2.5, 1.0)])
def test_the_worst_wire_is_found_in_either_order(order):
    print(f"checking unequal wires in the order {order}")
    first, second = order
    values = wiring.figures(canceller(xs=(first, second, 1, 1), cs=(2, 2, first * 4, second * 4),
                                      summing=(first * 2, 1, 1, second * 2)))
    assert values["xs_ohm"][0] == pytest.approx(2.5)
    assert values["cs_ohm"][0] == pytest.approx(10.0)
    assert values["summing_ohm"][0] == pytest.approx(5.0)


def test_report_fails_over_budget_unless_listed():
    print("checking the verdicts of the report")
    values = {key: (budget / 2, "here") for key, budget in wiring.BUDGETS.items()}
    assert wiring.report(values, set())[1]
    values["cs_ohm"] = (12.0, "here")
    lines, passed = wiring.report(values, set())
    assert not passed
    assert any("cs_ohm = 12.00" in line and "OVER BUDGET" in line for line in lines)
    assert wiring.report(values, {"cs_ohm"})[1]
    values["cs_ohm"] = (5.0, "here")
    assert not wiring.report(values, {"cs_ohm"})[1]


def test_missing_net_fails():
    print("checking a netlist without vref")
    lines = [line for line in canceller_lines() if "vref" not in line]
    with pytest.raises(wiring.WiringError, match="vref"):
        wiring.figures(netlist(lines, PORTS.replace("vref ", "")))


def test_garbled_lines_fail():
    print("checking garbled lines")
    with pytest.raises(wiring.WiringError):
        netlist(["R1 lo0 lo0__a ten"])
    with pytest.raises(wiring.WiringError):
        netlist(["R1 lo0 lo0__a"])
    with pytest.raises(wiring.WiringError):
        netlist([f"X1 d g s {NFET} w=1 l=0.15"])
    with pytest.raises(wiring.WiringError):
        wiring.Netlist(["R1 lo0 lo0__a 1"])


def test_unconnected_terminal_fails():
    print("checking a terminal with no wire to its pin")
    found = netlist(["R1 vref vref__a 1", "R2 vref__b vref__c 1"])
    with pytest.raises(wiring.WiringError):
        wiring.resistances(found, "vref", "vref", {"switch": {"vref__b"}})


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    print("checking a missing netlist")
    assert wiring.main(["wiring.py", str(tmp_path / "none.spice")]) == 1
    assert "FAILED" in capsys.readouterr().out
