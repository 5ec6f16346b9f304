import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("weights", os.path.join(ROOT, "layout", "weights.py"))
weights = importlib.util.module_from_spec(spec)
spec.loader.exec_module(weights)

BINARY = {"t0": 1, "t1": 2, "t2": 4, "t3": 8, "t4": 16}


def totals(unit=80e-15, extra=None):
    values = {name: units * unit for name, units in BINARY.items()}
    values["th"] = unit / 2
    for name, value in (extra or {}).items():
        values[name] += value
    return values


def test_binary_weights_have_no_carry_error():
    print("checking an exactly binary bank")
    step, errors = weights.carries(totals())
    assert step == pytest.approx(80e-15, abs=1e-21)
    assert all(abs(error) < 1e-21 for error in errors.values())


def test_heavy_msb_shows_at_its_carry_with_the_right_sign():
    print("checking a bank whose 16-unit weight is 3.1 fF heavy")
    step, errors = weights.carries(totals(extra={"t4": 3.1e-15}))
    assert step == pytest.approx(80.1e-15, abs=1e-21)
    assert errors["16 vs 1+2+4+8"] == pytest.approx(3.0e-15, abs=1e-21)
    assert errors["1 vs 0"] == pytest.approx(-0.1e-15, abs=1e-21)
    assert errors["8 vs 1+2+4"] == pytest.approx(-0.1e-15, abs=1e-21)


def test_light_half_element():
    print("checking a light half element")
    _, errors = weights.carries(totals(extra={"th": -2e-15}))
    assert errors["h vs 1/2"] == pytest.approx(-2e-15, abs=1e-21)


def netlist(tmp_path, lines):
    path = tmp_path / "canceller.spice"
    path.write_text("\n".join([".subckt canceller a vss"] + lines + [".ends"]) + "\n")
    return str(path)


def test_read_sums_mims_and_couplings(tmp_path):
    print("checking the netlist reader")
    path = netlist(tmp_path, ["X0 xbia_t0 vss sky130_fd_pr__cap_mim_m3_1 l=5.5 w=5.5",
                              "C0 xbia_t0 vss 2e-15", "C1 xbia_t0 xbia_t1 1e-15"])
    mims, wiring = weights.read(path)
    assert mims["xbia_t0"] == pytest.approx(weights.mim(5.5, 5.5), abs=1e-21)
    assert weights.mim(5.5, 5.5) == pytest.approx(64.11e-15, abs=0.01e-15)
    assert wiring["xbia_t0"] == pytest.approx(3e-15, abs=1e-21)
    assert wiring["xbia_t1"] == pytest.approx(1e-15, abs=1e-21)


def test_missing_net_and_garbled_line_fail(tmp_path):
    print("checking a missing net and a garbled capacitor")
    path = netlist(tmp_path, ["X0 xbia_t0 vss sky130_fd_pr__cap_mim_m3_1 l=5.5 w=5.5", "C0 xbia_t0 vss 2e-15"])
    mims, wiring = weights.read(path)
    with pytest.raises(SystemExit):
        weights.bank_weights("xbia", mims, wiring)
    with pytest.raises(SystemExit):
        weights.read(netlist(tmp_path, ["C0 xbia_t0 vss lots"]))
    with pytest.raises(SystemExit):
        weights.read(str(tmp_path / "none.spice"))
