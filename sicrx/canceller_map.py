"""Carries of the drawn canceller's code map from the charge into the summing nodes."""

import cmath
import os
import re
import sys

import numpy as np

from sicrx import frontend
from sicrx.frontend import Run, Segment, segment_value
from sicrx.waves import MeasurementError

BENCH = "canceller_map"
REPLICA_DB = -10.0
FULL = 31
# both sides of the carries 0-1, 7-8, 15-16 and 30-31, in rising order so that every step is small
CARRIES = [(0, 1), (7, 8), (15, 16), (30, 31)]
SWEEP = [1, 7, 8, 15, 16, 30, 31]
START = 40e-9
SHORT = 24e-9
CYCLES = 6
# the blocks that stay schematics here; the canceller comes from the sign-off's netlist
SCHEMATICS = ["lo_gen", "rx_mixer", "tia", "vref_gen"]
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                         "sky130_fd_sc_hd.spice")
CELL_NAME = re.compile(r"\bsky130_fd_sc_hd__\w+", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def kit_cells(schematics, netlist, library=KIT_CELLS):
    """Text of the kit's standard cells that the schematics use and the sign-off's netlist leaves out."""
    wanted = set()
    for path in schematics:
        with open(path) as handle:
            wanted |= {name.lower() for name in CELL_NAME.findall(handle.read())}
    with open(netlist) as handle:
        wanted -= {name.lower() for name in SUBCKT.findall(handle.read())}
    with open(library) as handle:
        text = handle.read()
    found = {}
    for block in re.findall(r"^\.subckt\s.*?^\.ends\b.*?$", text, re.IGNORECASE | re.MULTILINE | re.DOTALL):
        name = SUBCKT.match(block).group(1).lower()
        if name in wanted:
            found[name] = block
    missing = sorted(wanted - set(found))
    if missing:
        raise MeasurementError(f"the kit's cell library has no {', '.join(missing)}")
    return "\n\n".join(found[name] for name in sorted(found)) + "\n"


def plan():
    """One run: code zero while the carrier locks, then the I sweep, then the Q sweep with I back at zero.

    Each code needs only its charge, which settles within a few LO cycles, so a 6-cycle window closes a
    24 ns segment. With 4 cycles in 20 ns the carry 30-31 read 3.8% at tt against 3.2 to 3.3% for the
    others, because the summing nodes still moved by about 1 mV after the 14-unit step to code 30.
    """
    segments = [Segment("zero", START, replica_db=REPLICA_DB, cycles=CYCLES)]
    for axis in ("i", "q"):
        for code in SWEEP:
            codes = {"code_i": code} if axis == "i" else {"code_q": code}
            segments.append(Segment(f"{axis}{code:+d}", SHORT, replica_db=REPLICA_DB, cycles=CYCLES, **codes))
    return [Run("carries", segments)]


def axis_steps(means, axis):
    """Carry steps of one axis as a share of its full scale in %, and the axis angle in radians.

    Each code's vector is its charge against code zero, projected on the direction of its full-scale code.
    """
    zero = segment_value(means, "zero", "current")
    vectors = {0: 0j}
    for code in SWEEP:
        vectors[code] = segment_value(means, f"{axis}{code:+d}", "current") - zero
    full = vectors[FULL]
    if abs(full) == 0:
        raise MeasurementError(f"axis {axis}: the full-scale code moves no charge")
    rotate = abs(full) / full
    projection = {code: (vector * rotate).real for code, vector in vectors.items()}
    shares = {f"{low}_{high}": 100 * (projection[high] - projection[low]) / projection[FULL]
              for low, high in CARRIES}
    return shares, cmath.phase(full)


def figures(means):
    """The smallest carry of both axes, each carry, and the angle between the axes."""
    results = {}
    smallest = []
    angles = {}
    for axis in ("i", "q"):
        shares, angles[axis] = axis_steps(means, axis)
        for name, share in shares.items():
            results[f"step_{axis}_{name}_pct"] = share
        smallest.append(min(shares.values()))
        results[f"charge_{axis}_pc"] = 1e12 * abs(segment_value(means, f"{axis}+{FULL}", "current")
                                                  - segment_value(means, "zero", "current")) / frontend.F_LO
    between = np.degrees(angles["q"] - angles["i"])
    results["q_axis_angle_deg"] = float((between + 180) % 360 - 180 - 90)
    return {"min_step_pct": min(smallest), **results}


def main():
    try:
        setting = frontend.Setting.from_environment()
        blocks = [os.path.join(setting.root, "spice", f"{name}.spice") for name in SCHEMATICS]
        top = os.path.join(setting.root, "spice", "sicrx.spice")
        cells = os.path.join(setting.folder, "kit_cells.spice")
        with open(cells, "w") as handle:
            handle.write("* kit cells of the schematic blocks, copied from the kit's library\n")
            handle.write(kit_cells(blocks + [top], setting.netlist))
        # the deck reads the top level itself
        setting.schematics = [cells] + blocks
        print(f"{BENCH}: corner {setting.corner}, {setting.supply} V, {setting.temperature} C", flush=True)
        runs = plan()
        frontend.simulate(runs, setting, BENCH)
        means = frontend.measure_runs(runs, setting.supply)
        results = figures(means)
    except (MeasurementError, OSError, ValueError) as error:
        return frontend.fail(BENCH, error)
    frontend.print_figures(BENCH, runs, results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
