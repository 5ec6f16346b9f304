import cmath
import math

import pytest

from sicrx import canceller_map
from sicrx.canceller_map import SWEEP, figures, kit_cells
from sicrx.waves import MeasurementError

ZERO = complex(2e-7, -1e-7)


def entry(current):
    return {"current": current}


def synthetic(unit=(3.1e-6, 3.0e-6), angle=0.07, dip=None):
    """Means of a linear map with the I axis at angle and the Q axis 90 degrees on; dip lowers one code."""
    means = {"zero": entry(ZERO)}
    for index, axis in enumerate(("i", "q")):
        direction = cmath.exp(1j * (angle + index * math.pi / 2))
        for code in SWEEP:
            size = unit[index] * code
            if dip and dip[0] == axis and dip[1] == code:
                size -= dip[2] * unit[index]
            means[f"{axis}{code:+d}"] = entry(ZERO + size * direction)
    return means


def test_steps_of_a_linear_map_are_one_part_in_31():
    print("checking a linear map's carries")
    results = figures(synthetic())
    assert results["min_step_pct"] == pytest.approx(100 / 31, rel=1e-9)
    assert results["step_q_15_16_pct"] == pytest.approx(100 / 31, rel=1e-9)
    assert results["q_axis_angle_deg"] == pytest.approx(0.0, abs=1e-9)
    assert results["charge_i_pc"] == pytest.approx(31 * 3.1e-6 / 400e6 * 1e12, rel=1e-9)


def test_a_code_that_falls_back_gives_a_negative_step_on_either_axis():
    print("checking a non-monotonic carry on each axis")
    for axis in ("i", "q"):
        results = figures(synthetic(dip=(axis, 16, 1.5)))
        share = 100 * (1 - 1.5) / (31 - 0)
        assert results[f"step_{axis}_15_16_pct"] == pytest.approx(share, rel=1e-9)
        assert results["min_step_pct"] == pytest.approx(share, rel=1e-9)


def test_smaller_of_two_carries_is_taken_in_both_orders():
    print("checking that the smallest carry wins whichever axis holds it")
    low_i = figures(synthetic(dip=("i", 8, 0.5)))
    low_q = figures(synthetic(dip=("q", 8, 0.5)))
    assert low_i["min_step_pct"] == pytest.approx(low_q["min_step_pct"], rel=1e-9)
    assert low_i["min_step_pct"] < 100 / 31
    both = figures(synthetic(dip=("q", 31, 0.2)) | {"i+8": synthetic(dip=("i", 8, 0.5))["i+8"]})
    assert both["min_step_pct"] == pytest.approx(low_i["min_step_pct"], rel=1e-9)


def test_axis_angle_is_signed():
    print("checking the sign of the angle between the axes")
    means = synthetic()
    means = {name: entry(ZERO + (value["current"] - ZERO) * (cmath.exp(0.02j) if name.startswith("q") else 1))
             for name, value in means.items()}
    assert figures(means)["q_axis_angle_deg"] == pytest.approx(math.degrees(0.02), rel=1e-6)


def test_missing_segment_fails():
    print("checking a missing segment")
    means = synthetic()
    del means["q+30"]
    with pytest.raises(MeasurementError):
        figures(means)


def test_garbled_value_fails():
    print("checking a value that is not finite")
    means = synthetic()
    means["i+7"] = entry(complex(float("nan"), 0))
    with pytest.raises(MeasurementError):
        figures(means)


def test_dead_axis_fails():
    print("checking an axis whose full-scale code moves nothing")
    means = synthetic()
    means["q+31"] = entry(ZERO)
    with pytest.raises(MeasurementError):
        figures(means)


def test_kit_cells_copies_only_what_the_netlist_lacks(tmp_path):
    print("checking the copied kit cells")
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sky130_fd_sc_hd__inv_1 A Y\nX0 A Y n\n.ends\n\n"
                       ".subckt sky130_fd_sc_hd__buf_2 A X\nX0 A X n\n.ends\n")
    schematic = tmp_path / "block.spice"
    schematic.write_text("x1 a b sky130_fd_sc_hd__inv_1\nx2 b c sky130_fd_sc_hd__buf_2\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_1 A Y\n.ends\n")
    text = kit_cells([str(schematic)], str(netlist), str(library))
    assert "buf_2" in text and "inv_1" not in text


def test_kit_cells_fails_on_a_cell_the_kit_lacks(tmp_path):
    print("checking a cell that the kit's library does not hold")
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sky130_fd_sc_hd__inv_1 A Y\n.ends\n")
    schematic = tmp_path / "block.spice"
    schematic.write_text("x1 a b sky130_fd_sc_hd__nand9_1\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("\n")
    with pytest.raises(MeasurementError):
        kit_cells([str(schematic)], str(netlist), str(library))
