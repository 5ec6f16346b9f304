"""Segmented runs of the analog core with sensed canceller currents."""

import cmath
import dataclasses
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

from sicrx.operating import check_operating_point
from sicrx.waves import F_LO, MeasurementError, check_carrier_phase, emit, read_wrdata, window_mean

PERIOD = 1.0 / F_LO
REPLICA_DBM = 6.0
SOURCE_OHMS = 50.0
COUPLING = "100p"
# the LO starts and lo_tx has its first full pulse before the transmitter may come on
START = 6e-9
# the bench integrates lo_tx's phase over the 8 LO cycles from LOCK_START and holds it from LOCK on;
# the transmitter may come on at START, but no window with the transmitter on may open before LOCK
LOCK_START = 10e-9
LOCK = LOCK_START + 8 * PERIOD
EDGE = 100e-12
RAMP = 1e-9
BLOCK = 2 * PERIOD
SKIP = 5e-9
SETTLED_CYCLES = 16
# canceller unit capacitor and its share of the pool (Cs and both banks); keep them with spice/canceller.spice
UNIT_FARADS = 75.6e-15
UNIT_SHARE = UNIT_FARADS / (6.5e-12 + 2 * 31.5 * UNIT_FARADS)
# differential charge into the summing nodes, I = node 0 - node 2 and Q = node 1 - node 3, in pC
CHARGES = ["v(charge_i)", "v(charge_q)"]
CHARGE_FARADS = 1e-12
OUTPUTS = ["v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)"]
NODES = ["v(vg_ip)", "v(vg_in)", "v(vg_qp)", "v(vg_qn)"]
SUPPLY = "i(vdd)"
CARRIER = ["v(lo_tx)", "v(cen_c)", "v(cen_s)"]
SAVED = CHARGES + OUTPUTS + NODES + ["v(vref)", SUPPLY] + CARRIER
CODE_BITS = {
    "i": ["ci0", "ci1", "ci2", "ci3", "ci4", "si"],
    "q": ["cq0", "cq1", "cq2", "cq3", "cq4", "sq"],
}
# nodes of lo_gen and the canceller (their logic among them) that the KLU deck takes from the default
# solver's operating point
LOGIC_NODE = re.compile(r"^(xcore\.(?:xlo|xcn)\.[a-z0-9_]+) = ([-+0-9.eE]+)$", re.MULTILINE)
FAILURES = re.compile(r"^\s*error|aborted|timestep too small|op failed|singular matrix|no such|cannot|"
                      r"unknown subckt|could not find", re.IGNORECASE | re.MULTILINE)


@dataclasses.dataclass
class Segment:
    """A stretch of one run with fixed codes and transmitter levels; its window closes the segment."""
    name: str
    length: float
    code_i: int = 0
    code_q: int = 0
    replica_db: float = None
    leak_dbm: float = None
    theta: float = 0.0
    cycles: int = 8

    def __post_init__(self):
        for code in (self.code_i, self.code_q):
            if not -31 <= code <= 31 or code != int(code):
                raise ValueError(f"segment {self.name}: code {code} is not a 5-bit sign-and-magnitude code")
        if self.cycles * PERIOD > self.length:
            raise ValueError(f"segment {self.name}: a {self.cycles}-cycle window does not fit in it")


@dataclasses.dataclass
class Run:
    """One ngspice run: its segments, its folder and, once run, its CPU time."""
    name: str
    segments: list
    folder: str = ""
    cpu_seconds: float = float("nan")

    @property
    def stop(self):
        return START + sum(segment.length for segment in self.segments)

    def bounds(self):
        """Start and end time of each segment."""
        edges = START + np.cumsum([0.0] + [segment.length for segment in self.segments])
        return list(zip(edges[:-1], edges[1:]))


@dataclasses.dataclass
class Setting:
    """The corner as signoff hands it to a command bench."""
    folder: str
    header: str
    netlist: str
    corner: str
    supply: float
    temperature: float
    root: str
    # blocks that the sign-off's netlist does not hold, read from their schematics
    schematics: list = dataclasses.field(default_factory=list)

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise MeasurementError(f"{', '.join(missing)} not set")
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.path.isfile(os.environ[name]):
                raise MeasurementError(f"{name} names no file: {os.environ[name]}")
        return cls(
            folder=os.path.abspath(os.environ["SIGNOFF_DIR"]),
            header=os.path.abspath(os.environ["SIGNOFF_HEADER"]),
            netlist=os.path.abspath(os.environ["SIGNOFF_NETLIST"]),
            corner=os.environ.get("SIGNOFF_CORNER", "tt"),
            supply=float(os.environ.get("SIGNOFF_VDD", "1.8")),
            temperature=float(os.environ.get("SIGNOFF_TEMP", "27")),
            root=os.getcwd(),
        )


def amplitude(dbm):
    """Open-circuit peak voltage of a 50 ohm source with the given available power."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10))


def code_levels(code):
    """Magnitude bits LSB first, then the sign bit, as 0 or 1."""
    magnitude = abs(int(code))
    return [(magnitude >> bit) & 1 for bit in range(5)] + [int(code < 0)]


def _pwl(points):
    """PWL text from (time, value) pairs, dropping repeats."""
    text = []
    for moment, value in points:
        text.append(f"{moment:.6g} {value:.6g}")
    return "pwl(" + " ".join(text) + ")"


def _stepped(run, levels, edge):
    """Breakpoints of a waveform that holds one level per segment and moves within edge at each boundary."""
    points = [(0.0, levels[0])]
    for (start, _), previous, level in zip(run.bounds()[1:], levels[:-1], levels[1:]):
        if level != previous:
            points += [(start, previous), (start + edge, level)]
    points.append((run.stop, levels[-1]))
    return points


def _envelope(run, levels):
    """Transmitter envelope: zero until START, then one level per segment, RAMP long edges."""
    return [(0.0, 0.0), (START, 0.0), (START + RAMP, levels[0])] + _stepped(run, levels, RAMP)[1:]


def write_deck(run, setting, nodesets=None, operating_point=False):
    """Write the run's deck into its folder and return its path; with operating_point, a deck that only
    prints the operating point with the default solver."""
    segments = run.segments
    for segment, (_, stop) in zip(segments, run.bounds()):
        transmitting = segment.replica_db is not None or segment.leak_dbm is not None
        if transmitting and stop - segment.cycles * PERIOD < LOCK:
            raise MeasurementError(f"{run.name}: the window of segment {segment.name} opens before the "
                                   f"carrier's phase has locked at {1e9 * LOCK:.0f} ns")
    lines = [
        f"* sicrx analog core, {run.name}",
        f".include {setting.header}",
        f".include {setting.netlist}",
        *[f".include {path}" for path in setting.schematics],
        f".include {os.path.join(setting.root, 'spice', 'sicrx.spice')}",
        "",
        "* No bypass: at tt it turned codemap's rotation from 1.2 to 3.0 degrees, because the",
        "* measured vectors are small differences of large waveforms.",
        ".option bypass=0",
        *([] if operating_point else [".option klu"]),
        f".param flo={F_LO:.6g}",
        "",
        "* The operating point has more than one solution (the vref loop's false state among them); the",
        "* nodesets steer it to the working one, which read_run checks at time zero. startup shows that the",
        "* circuit reaches it from a supply ramp. vref's alone let the calibrated run of cancel at ss_cold",
        "* on the drawn canceller land at vref = 0.03 V with 247 mA from the supply.",
        ".nodeset v(vref)=0.45 v(vg_ip)=0.45 v(vg_in)=0.45 v(vg_qp)=0.45 v(vg_qn)=0.45 v(out_ip)=0.8 "
        "v(out_in)=0.8 v(out_qp)=0.8 v(out_qn)=0.8",
        *[f".nodeset v({node})={level:.6g}" for node, level in (nodesets or {}).items()],
        "",
        "* supply, bias and reset from the operating point",
        "vdd vdd 0 {vdd}",
        "iref vdd ibias 20u",
        "vrst rst_src 0 pwl(0 0 1n 0 1.1n {vdd})",
        "rrst rst_src rst_n 1k",
        "crst rst_n 0 5f",
        "",
        "* clk2x, 800 MHz through 50 ohm: a square wave with smooth edges (10 to 90% in 55 ps), the tanh of",
        "* a cosine, because the corners of a trapezoid are breakpoints (a 60 ns run of the whole circuit took",
        "* a quarter less CPU time without them)",
        "bck ck_src 0 v = {vdd}/2*(1 + tanh(-8*cos(2*pi*800e6*(time - 1.2n))))*(time > 1.2n)",
        "rck ck_src clk2x 50",
        "",
        "* radio's LO input on lo_tx",
        "clotx lo_tx 0 100f",
        "",
        "* phase of the loaded lo_tx pulse's centre: lo_tx, limited at half supply, is demodulated at f_LO",
        "* and integrated over the 8 whole LO cycles from LOCK_START to LOCK. The limited pulse runs between",
        "* lo_tx's half-supply crossings, so each pulse adds the phase of their midpoint, and a whole number of",
        "* cycles makes the window's start phase irrelevant. lo_tx's phase comes from lo_gen on the ideal supply",
        "* and is steady after its first cycles, so the integrals then hold; read_run checks the held phase",
        "* against lo_tx at the end of the run. (Switches that tracked every crossing added a third to a run.)",
        f"vlock lock 0 pwl(0 0 {LOCK_START:.6g} 0 {LOCK_START + 1e-12:.6g} 1 {LOCK:.6g} 1 {LOCK + 1e-12:.6g} 0)",
        "blim lim 0 v = 0.5*(1 + tanh((v(lo_tx) - {vdd/2})/0.1))",
        "bic 0 cen_c i = 1m*v(lock)*v(lim)*cos(2*pi*flo*time)",
        "bis 0 cen_s i = 1m*v(lock)*v(lim)*sin(2*pi*flo*time)",
        "ccen_c cen_c 0 1p",
        "ccen_s cen_s 0 1p",
        "rcen_c cen_c 0 1e12",
        "rcen_s cen_s 0 1e12",
        "",
        "* carrier peaking at the centre of the lo_tx pulse, zero until the integrals have begun",
        "bnorm norm 0 v = max(sqrt(v(cen_c)*v(cen_c) + v(cen_s)*v(cen_s)), 1e-6)",
        "bcar carrier 0 v = (cos(2*pi*flo*time)*v(cen_c) + sin(2*pi*flo*time)*v(cen_s))/v(norm)",
        "bcarq carrier_q 0 v = (sin(2*pi*flo*time)*v(cen_c) - cos(2*pi*flo*time)*v(cen_s))/v(norm)",
        "",
        "* replica, terminated on the source side of its coupling capacitor",
        "vrep rep_env 0 " + _pwl(_envelope(run, [
            0.0 if s.replica_db is None else amplitude(REPLICA_DBM + s.replica_db) for s in segments])),
        "btx tx_src 0 v = v(rep_env)*v(carrier)",
        "rtxs tx_src tx_ext 50",
        "rtxt tx_ext 0 50",
        f"ctx tx_ext tx {COUPLING}",
        "",
        "* leak at angle theta against the replica, through 50 ohm",
        "vlkc leak_c 0 " + _pwl(_envelope(run, [
            0.0 if s.leak_dbm is None else amplitude(s.leak_dbm) * math.cos(math.radians(s.theta))
            for s in segments])),
        "vlks leak_s 0 " + _pwl(_envelope(run, [
            0.0 if s.leak_dbm is None else amplitude(s.leak_dbm) * math.sin(math.radians(s.theta))
            for s in segments])),
        "blk lk_src 0 v = v(leak_c)*v(carrier) - v(leak_s)*v(carrier_q)",
        "rlks lk_src rf_ext 50",
        f"crf rf_ext rf {COUPLING}",
        "",
        "* code bits",
    ]
    for axis, names in CODE_BITS.items():
        levels = [code_levels(s.code_i if axis == "i" else s.code_q) for s in segments]
        for bit, name in enumerate(names):
            steps = _stepped(run, [setting.supply * level[bit] for level in levels], EDGE)
            lines.append(f"v{name} {name} 0 {_pwl(steps)}")
    lines += [
        "vhalf half 0 0",
        "",
        "* canceller outputs reach the summing nodes through current sensors",
        "vsip cn_ip vg_ip 0",
        "vsin cn_in vg_in 0",
        "vsqp cn_qp vg_qp 0",
        "vsqn cn_qn vg_qn 0",
        "",
        "* The simulator integrates the sensed currents itself, because a trapezoid over the written",
        "* points misses the charge of its backward-Euler steps at every breakpoint.",
        "fcip 0 charge_i vsip 1",
        "fcin charge_i 0 vsin 1",
        "fcqp 0 charge_q vsqp 1",
        "fcqn charge_q 0 vsqn 1",
        f"cci charge_i 0 {CHARGE_FARADS:g}",
        f"ccq charge_q 0 {CHARGE_FARADS:g}",
        "rci charge_i 0 1e12",
        "rcq charge_q 0 1e12",
        "",
        "xcore rf tx clk2x rst_n ibias ci0 ci1 ci2 ci3 ci4 si cq0 cq1 cq2 cq3 cq4 sq half",
        "+ out_ip out_in out_qp out_qn cn_ip cn_in cn_qp cn_qn vg_ip vg_in vg_qp vg_qn lo_tx clk_cal vref vdd 0",
        "+ sicrx_core",
        "",
    ]
    if operating_point:
        lines += [".control", "set num_threads=1", "op", "set width=200", "print all > op.txt", ".endc", ".end", ""]
    else:
        lines += [
            ".control",
            "set num_threads=1",
            "save " + " ".join(SAVED),
            f"tran 50p {run.stop:.6g}",
            "set wr_singlescale",
            "set wr_vecnames",
            "wrdata run.dat " + " ".join(SAVED),
            "rusage totcputime",
            ".endc",
            ".end",
            "",
        ]
    path = os.path.join(run.folder, "op.sp" if operating_point else "run.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


def operating_nodesets(run, setting):
    """Levels of lo_gen's and the canceller's nodes at the default solver's operating point, as nodesets for
    the KLU run.

    With KLU alone the operating point of the analog core can land with lo_gen's and the decoders' gates
    near half supply (vref 0.04 V and 0.3 A from the supply in the fit run of cancel at tt), a state that
    the default solver does not reach. Nodesets on the logic from the default solver's own operating point
    steer KLU to the same solution at every corner, so read_run's check at time zero holds.
    """
    write_deck(run, setting, operating_point=True)
    for stale in ("op.txt", "op.log"):
        if os.path.exists(os.path.join(run.folder, stale)):
            os.remove(os.path.join(run.folder, stale))
    with open(os.path.join(run.folder, "op.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "op.sp"], cwd=run.folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    path = os.path.join(run.folder, "op.txt")
    if status != 0 or not os.path.isfile(path):
        raise MeasurementError(f"{run.name}: the operating point with the default solver failed (see op.log)")
    with open(path) as handle:
        levels = {node: float(level) for node, level in LOGIC_NODE.findall(handle.read())}
    if not levels:
        raise MeasurementError(f"{run.name}: the operating point printed no logic node")
    return levels


def parallel_jobs(default=4):
    """How many runs go at once; SICRX_JOBS lowers it while several people share the machine."""
    jobs = int(os.environ.get("SICRX_JOBS", default))
    if not 1 <= jobs <= 4:
        raise MeasurementError(f"SICRX_JOBS is {jobs}, outside 1 to 4")
    return jobs


def simulate(runs, setting, bench, jobs=None):
    """Write and run every deck, at most jobs at once; fail on the first run that did not finish cleanly."""
    jobs = jobs or parallel_jobs()
    for run in runs:
        run.folder = os.path.join(setting.folder, run.name)
        os.makedirs(run.folder, exist_ok=True)
        for stale in ("run.dat", "run.log"):
            if os.path.exists(os.path.join(run.folder, stale)):
                os.remove(os.path.join(run.folder, stale))
        print(f"{bench}: operating point of {run.name} with the default solver", flush=True)
        write_deck(run, setting, operating_nodesets(run, setting))

    pending = list(runs)
    active = {}
    failures = []
    while pending or active:
        while pending and len(active) < jobs:
            run = pending.pop(0)
            log = open(os.path.join(run.folder, "run.log"), "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run.folder, stdout=log,
                                       stderr=subprocess.STDOUT)
            active[process.pid] = (run, process, log, time.time())
            print(f"{bench}: started {run.name}, {len(run.segments)} segments, {1e9 * run.stop:.0f} ns",
                  flush=True)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in active:
            continue
        run, process, log, started = active.pop(pid)
        log.close()
        process.returncode = os.waitstatus_to_exitcode(status)
        run.cpu_seconds = usage.ru_utime + usage.ru_stime
        problem = _check_log(run, process.returncode)
        state = "failed: " + problem if problem else "done"
        print(f"{bench}: {run.name} {state}, {run.cpu_seconds:.0f} CPU-s, {time.time() - started:.0f} s",
              flush=True)
        if problem:
            failures.append(f"{run.name}: {problem}")
    if failures:
        raise MeasurementError("; ".join(failures))


def _check_log(run, returncode):
    """What went wrong in a finished run, or an empty string."""
    if returncode != 0:
        return f"ngspice exit status {returncode}"
    with open(os.path.join(run.folder, "run.log"), errors="replace") as handle:
        text = handle.read()
    match = FAILURES.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
        return f"log says '{line.strip()}'"
    if not os.path.isfile(os.path.join(run.folder, "run.dat")):
        return "no run.dat"
    return ""


def read_run(run, supply):
    """Waveforms of a finished run, checked for its length and its operating point at time zero."""
    waves = read_wrdata(os.path.join(run.folder, "run.dat"))
    missing = [name for name in SAVED if name not in waves]
    if missing:
        raise MeasurementError(f"{run.name}: no column {', '.join(missing)}")
    if waves["time"][0] != 0 or waves["time"][-1] < run.stop * (1 - 1e-9):
        raise MeasurementError(f"{run.name}: the data covers {waves['time'][0]:.3g} to {waves['time'][-1]:.3g} s, "
                               f"not 0 to {run.stop:.3g} s")
    check_operating_point(
        waves["v(vref)"][0],
        {"out_i": (waves["v(out_ip)"][0] + waves["v(out_in)"][0]) / 2,
         "out_q": (waves["v(out_qp)"][0] + waves["v(out_qn)"][0]) / 2},
        when=f"at time zero in {run.name}")
    check_carrier_phase(waves["time"], waves["v(lo_tx)"], waves["v(cen_c)"], waves["v(cen_s)"], supply,
                        waves["time"][-1] - 17 * PERIOD, run.name)
    return waves


def segment_means(run, waves):
    """Per segment: mean differential canceller current, output and summing-node voltage (complex, I + jQ),
    vref and supply current over its window, with the current referred to the settled summing nodes."""
    time_axis = waves["time"]
    outputs = (waves["v(out_ip)"] - waves["v(out_in)"], waves["v(out_qp)"] - waves["v(out_qn)"])
    nodes = (waves["v(vg_ip)"] - waves["v(vg_in)"], waves["v(vg_qp)"] - waves["v(vg_qn)"])
    means = {}
    blocks = []
    for segment, (begin, stop) in zip(run.segments, run.bounds()):
        # the summed segment lengths can land a rounding error past the last written point
        stop = min(stop, time_axis[-1])
        start = stop - segment.cycles * PERIOD
        means[segment.name] = {
            "current": complex(*(mean_current(time_axis, waves[name], start, stop) for name in CHARGES)),
            "output": complex(*(window_mean(time_axis, wave, start, stop) for wave in outputs)),
            "node": complex(*(window_mean(time_axis, wave, start, stop) for wave in nodes)),
            "vref": window_mean(time_axis, waves["v(vref)"], start, stop),
            "supply": window_mean(time_axis, waves[SUPPLY], start, stop),
        }

        # two-cycle blocks back from the end, clear of the code edge
        end = stop
        while end - BLOCK >= begin + SKIP:
            blocks.append((segment.name, unit_weight(segment),
                           complex(*(mean_current(time_axis, waves[name], end - BLOCK, end) for name in CHARGES)),
                           complex(*(window_mean(time_axis, wave, end - BLOCK, end) for wave in nodes))))
            end -= BLOCK
    settle(run, means, blocks)
    return means


def selected_units(segment):
    """Units that reach the summing nodes."""
    return abs(segment.code_i) + abs(segment.code_q)


def unit_weight(segment):
    """Output conductance of the segment's codes in units of f_LO Cu.

    A selected unit dumps once a cycle into each node of its pair, so it loads the differential node with
    f_LO Cu. It also carries the node's voltage into its next share, where the selected units of its bank
    take the share n Cu / C_pool of it to the other node, which raises the load by that share.
    """
    return sum(abs(code) * (1 + abs(code) * UNIT_SHARE) for code in (segment.code_i, segment.code_q))


def is_settled(segment):
    """A window of at least SETTLED_CYCLES is taken after the TIA has settled."""
    return segment.cycles >= SETTLED_CYCLES


def settle(run, means, blocks):
    """Refer every segment's current to the summing-node voltage at which it settles.

    The canceller's output conductance, about 1 mS at full code, sees the summing nodes' error while the
    TIA settles, so a code's charge follows the TIA for tens of ns. The conductance follows the units'
    structure (unit_weight) with one scale per run, fitted from the two-cycle blocks of every segment,
    each segment with its own current. The settled node voltage is a line in the settled current through
    the run's settled segments, because the TIA's finite gain leaves about 1.4 mV at the nodes per volt
    at its outputs.
    """
    names = [segment.name for segment in run.segments]
    matrix = np.zeros((2 * len(blocks), 2 * len(names) + 1))
    target = np.zeros(2 * len(blocks))
    for row, (name, weight, current, node) in enumerate(blocks):
        for part, (flow, level) in enumerate(((current.real, node.real), (current.imag, node.imag))):
            matrix[2 * row + part, 2 * names.index(name) + part] = 1.0
            matrix[2 * row + part, -1] = -weight * level
            target[2 * row + part] = flow
    # A run whose nodes hardly move cannot show the conductance, and then needs no correction either,
    # so it takes f_LO Cu.
    scale = F_LO * UNIT_FARADS
    if any(weight > 0 for _, weight, _, _ in blocks):
        solution, residual, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
        if rank == matrix.shape[1] and len(target) > rank:
            spread = np.sqrt(residual[0] / (len(target) - rank) * np.linalg.inv(matrix.T @ matrix)[-1, -1]) \
                if len(residual) else 0.0
            if spread < 0.1 * scale:
                if not 0.5 * scale < solution[-1] < 2 * scale:
                    raise MeasurementError(f"{run.name}: the output conductance per unit came out at "
                                           f"{1e6 * solution[-1]:.1f} uS, outside half to twice the "
                                           f"{1e6 * scale:.1f} uS of f_LO Cu")
                scale = solution[-1]

    # settled node voltage against settled current, one slope for both parts
    zero = [means[segment.name]["node"] for segment in run.segments
            if selected_units(segment) == 0 and segment.leak_dbm is None]
    intercept = complex(np.mean([value.real for value in zero]), np.mean([value.imag for value in zero])) \
        if zero else 0j
    slope = 0.0
    held = [means[segment.name] for segment in run.segments if is_settled(segment) and selected_units(segment)]
    currents = np.array([[values["current"].real, values["current"].imag] for values in held])
    levels = np.array([[values["node"].real, values["node"].imag] for values in held])
    if len(held) >= 2:
        # common slope, one intercept per part
        rows = np.zeros((2 * len(held), 3))
        rows[:, 0] = currents.T.ravel()
        rows[:len(held), 1] = 1.0
        rows[len(held):, 2] = 1.0
        slope, real, imag = np.linalg.lstsq(rows, levels.T.ravel(), rcond=None)[0]
        intercept = complex(real, imag)
    elif held:
        shift = levels - np.array([intercept.real, intercept.imag])
        slope = float(np.sum(shift * currents) / np.sum(currents ** 2))

    for segment in run.segments:
        values = means[segment.name]
        conductance = scale * unit_weight(segment)
        values["raw"] = values["current"]
        values["current"] = (values["raw"] + conductance * (values["node"] - intercept)) / (1 + conductance * slope)
        values["conductance"] = conductance
        values["reference"] = intercept + slope * values["current"]


def mean_current(time_axis, charge, start, stop):
    """Mean current over a window from the integrated charge at both of its ends."""
    if not stop > start or start < time_axis[0] or stop > time_axis[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} lies outside the run")
    ends = np.interp([start, stop], time_axis, charge)
    return CHARGE_FARADS * (ends[1] - ends[0]) / (stop - start)


def segment_value(means, name, key):
    """One mean of a named segment, which must exist and be finite."""
    if name not in means:
        raise MeasurementError(f"no segment {name}")
    value = means[name][key]
    if not cmath.isfinite(value):
        raise MeasurementError(f"segment {name}: {key} is not finite")
    return value


def measure_runs(runs, supply):
    """Segment means of every run, keyed by segment name, which must be unique over the runs."""
    means = {}
    for run in runs:
        for name, values in segment_means(run, read_run(run, supply)).items():
            if name in means:
                raise MeasurementError(f"segment {name} appears twice")
            means[name] = values
    return means


def report_cpu(runs, bench):
    """Print each run's CPU time and the total as figures."""
    total = 0.0
    for run in runs:
        total += run.cpu_seconds
    print(f"{bench}: {total / 60:.1f} CPU-minutes over {len(runs)} runs, "
          f"{1e9 * sum(run.stop for run in runs):.0f} ns of circuit time", flush=True)
    return total


def print_figures(bench, runs, results):
    """Print a command bench's figures and its CPU time over all its runs."""
    total = report_cpu(runs, bench)
    for name, value in results.items():
        emit(name, value)
    emit("cpu_minutes", total / 60)


def fail(bench, error):
    """Report a failed measurement and return the exit status."""
    print(f"{bench}: {error}", file=sys.stderr, flush=True)
    return 1
