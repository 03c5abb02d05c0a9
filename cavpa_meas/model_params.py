import argparse
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import MeasurementError
from .tone import mean_product, phasor, rising_edges
from .wrdata import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "benches" / "model"

F0 = 2.44e9
PERIOD = 1 / F0
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
EDGE = 0.1e-9
SOURCE_TOLERANCE = 0.01   # a bench source against its set amplitude, before scaling

# RF TABLE
# The levels are those of the agreement bench's sweep on the transistors, so
# that both P1dB figures come from the same levels.
CODES = (0, 8, 16, 24, 31)
DRIVE_DBM = (-40.0, -20.0, -16.0, -12.0, -9.0, -6.0)
CAL_DRIVE_DBM = -16.0
LEVEL_NS = 16.0           # every level of the table
SAMPLE_LEVEL_NS = 16.0    # the calibration drive alone, from the operating point
READ_PERIODS = 1
DRIFT_LAG_NS = 5.0
# A level may move by DRIFT_DB over its last 5 ns. Behind the 5 ns time constant
# of the cascode-gate feeds that leaves at most 0.58 times as much to come, under
# 0.03 dB, a tenth of the 0.3 dB allowed between table and transistors at a fixed code.
DRIFT_DB = 0.05

# BIAS LAW
BIAS_HOLD_NS = 50.0
BIAS_READ_NS = 1.0
BIAS_DRIFT_V = 0.5e-3     # allowed over the last 10 ns of a code

# DETECTORS AND COMPARATOR
BALANCE_V = 1.148
REF_SOURCE_V = 0.2
BRACKET_DB = 1.5
DET_FIRST_NS = 55.0
DET_LEVEL_NS = 50.0
DET_PERIODS = 20
STROBE_LEAD_NS = 0.2      # window end before the clock edge

FAILURE = re.compile(
    r"^\s*(error|fatal)\b|\berror:|timestep too small|simulation interrupted|simulation\(s\) aborted"
    r"|no such command|unable to find definition|undefined parameter|could not find|cannot open"
    r"|can't open|no such vector", re.I | re.M)


def open_circuit_v(dbm):
    """Open-circuit amplitude of a source behind 50 ohm with this available power."""
    return math.sqrt(8 * SOURCE_OHMS * 10 ** ((dbm - 30) / 10))


def amplitude_dbm(amplitude, ohms=LOAD_OHMS):
    if not amplitude > 0:
        raise MeasurementError(f"amplitude of {amplitude:g} V has no level in dBm")
    return 10 * math.log10(amplitude**2 / (2 * ohms) * 1e3)


def square_law_fit(amplitudes, volts):
    """Least-squares fit of volts = offset - gain * amplitude^2. Returns (offset, gain)."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if amplitudes.shape != volts.shape or amplitudes.ndim != 1:
        raise MeasurementError("the square-law fit needs one output for every amplitude")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(volts))):
        raise MeasurementError("the square-law fit was given a value that is not finite")
    if np.unique(amplitudes).size < 2:
        raise MeasurementError("the square-law fit needs at least two different amplitudes")
    slope, offset = np.polyfit(amplitudes**2, volts, 1)
    if not slope < 0:
        raise MeasurementError(f"the detector output rises with amplitude ({slope:.4g} V/V^2)")
    return float(offset), float(-slope)


# DECKS

def render(template, includes, params=None, cards=None):
    """A deck from a template: includes after the title, .param values and whole cards replaced."""
    lines = template.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip()[0] in ".*+":
        raise MeasurementError("a deck template must begin with a title line")

    for name, value in (params or {}).items():
        pattern = re.compile(rf"(?<=\s){re.escape(name)}=\S+", re.I)
        hits = [index for index, line in enumerate(lines)
                if line.lower().startswith(".param") and pattern.search(line)]
        if len(hits) != 1:
            raise MeasurementError(f"the template sets .param {name} {len(hits)} times, not once")
        text = value if isinstance(value, str) else f"{value:.10g}"
        lines[hits[0]] = pattern.sub(f"{name}={text}", lines[hits[0]])

    for name, card in (cards or {}).items():
        hits = [index for index, line in enumerate(lines)
                if line.split()[:1] and line.split()[0].lower() == name.lower()]
        if len(hits) != 1:
            raise MeasurementError(f"the template has {len(hits)} cards named {name}, not one")
        end = hits[0] + 1
        while end < len(lines) and lines[end].startswith("+"):
            end += 1
        lines[hits[0]:end] = card.splitlines()

    head = [lines[0]] + [f'.include "{path}"' for path in includes]
    return "\n".join(head + lines[1:]) + "\n"


def pwl_card(name, node, points, per_line=4):
    pairs = [f"{time:.10g} {value:.10g}" for time, value in points]
    rows = [" ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]
    return "\n".join([f"{name} {node} 0 PWL({rows[0]}"] + [f"+ {row}" for row in rows[1:]]) + ")"


def check_log(text, where):
    match = FAILURE.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.start())]
        raise MeasurementError(f"{where}: ngspice reports '{line.strip()[:160]}'")


def printed(text, names, where):
    """Values that the deck printed as 'name = number', each exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(values) != 1:
            raise MeasurementError(f"{where}: {name} printed {len(values)} times, not once")
        try:
            value = float(values[0])
        except ValueError:
            raise MeasurementError(f"{where}: {name} = {values[0]} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{where}: {name} is not finite")
        found[name] = value
    return found


@dataclass
class Runner:
    """Writes decks into the run folder and runs ngspice on them one at a time."""
    folder: Path
    header: Path
    netlist: Path
    stdcell: Path = None
    cpu: dict = field(default_factory=dict)

    def run(self, name, template, params=None, cards=None, outputs=(), clocked=False, step=None):
        # ngspice runs in the run folder, so every include is given by its whole path
        includes = [Path(self.header).resolve(), Path(self.netlist).resolve()]
        if clocked:
            if self.stdcell is None or not Path(self.stdcell).is_file():
                raise MeasurementError(f"{name}: no standard-cell SPICE for the clock buffer")
            includes.append(Path(self.stdcell).resolve())
        path = TEMPLATES / f"{template}.sp"
        if not path.is_file():
            raise MeasurementError(f"{path}: no such template")
        deck = self.folder / f"{name}.sp"
        deck.write_text(render(path.read_text(), includes, params, cards))
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = self.folder / f"{name}.log"
        try:
            with log.open("w") as stream:
                done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                      stdout=stream, stderr=subprocess.STDOUT)
        except OSError as error:
            raise MeasurementError(f"{name}: ngspice cannot run ({error})") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu[step or name] = self.cpu.get(step or name, 0.0) + seconds

        text = log.read_text(errors="replace")
        if done.returncode != 0:
            raise MeasurementError(f"{name}: ngspice exit code {done.returncode}, see {log}")
        check_log(text, name)
        for output in outputs:
            if not (self.folder / output).is_file():
                raise MeasurementError(f"{name}: ngspice wrote no {output}")
        return text


def require(columns, names, where):
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasurementError(f"{where}: missing column(s) {', '.join(missing)}")


# BIAS LAW

def read_bias_law(columns, hold, read=BIAS_READ_NS * 1e-9, codes=32):
    """VG_DRV and VG_PA at the end of each code of the counting bench."""
    require(columns, ("time", "vg_drv", "vg_pa", "vddc") + tuple(f"code{bit}" for bit in range(5)),
            "bias_law")
    time = columns["time"]
    ones = np.ones_like(time)
    laws = {"vg_drv": [], "vg_pa": []}
    for code in range(codes):
        stop = (code + 1) * hold
        start = stop - read
        middle = stop - read / 2
        half = np.interp(middle, time, columns["vddc"]) / 2
        seen = sum(int(np.interp(middle, time, columns[f"code{bit}"]) > half) << bit
                   for bit in range(5))
        if seen != code:
            raise MeasurementError(f"bias_law: the bits read {seen} where code {code} is held")
        for name, law in laws.items():
            value = mean_product(time, columns[name], ones, start, stop)
            earlier = mean_product(time, columns[name], ones, start - 10e-9, stop - 10e-9)
            if abs(value - earlier) > BIAS_DRIFT_V:
                raise MeasurementError(
                    f"bias_law: {name.upper()} still moves {1e3 * (value - earlier):.3f} mV in the "
                    f"last 10 ns of code {code}")
            law.append(value)
    return laws["vg_drv"], laws["vg_pa"]


def bias_law(runner, hold=BIAS_HOLD_NS * 1e-9):
    runner.run("bias_law", "bias_law", params={"hold": hold}, outputs=("bias_law.dat",))
    return read_bias_law(read_wrdata(runner.folder / "bias_law.dat"), hold)


# RF TABLE

def drive_points(levels_dbm, hold):
    points = []
    for index, dbm in enumerate(levels_dbm):
        amplitude = open_circuit_v(dbm)
        points.append((index * hold + (EDGE if index else 0.0), amplitude))
        points.append(((index + 1) * hold, amplitude))
    return points


def level_output(time, columns, dbm, stop, periods=READ_PERIODS, where="rf_table"):
    """Output in dBm over the periods that end at stop, with the drive checked against its level.

    The phasor of a sampled tone reads low by a factor that depends only on the time
    points (0.2% at 40 points a period), so the output is scaled by the known source
    amplitude over its reading on the same points.
    """
    start = stop - periods * PERIOD
    source = abs(phasor(time, columns["rfsrc"], F0, start, stop))
    expected = open_circuit_v(dbm)
    if not abs(source / expected - 1) < SOURCE_TOLERANCE:
        raise MeasurementError(
            f"{where}: the source is {source:.5g} V at the {dbm:g} dBm level, not {expected:.5g} V")
    return amplitude_dbm(abs(phasor(time, columns["rfout"], F0, start, stop)) * expected / source)


def read_rf_table(columns, levels_dbm, hold, periods=READ_PERIODS, where="rf_table", origin=0.0,
                  lag=DRIFT_LAG_NS * 1e-9, drift_db=DRIFT_DB):
    """Output power at the end of each drive level, each level checked for drift.

    The levels follow one another from origin, each lasting hold. A level whose
    output still moves more than drift_db over the last lag fails.
    """
    require(columns, ("time", "rfout", "rfsrc"), where)
    time = columns["time"]
    if periods * PERIOD + lag > hold - EDGE:
        raise MeasurementError(
            f"{where}: {periods} periods and the {lag * 1e9:g} ns drift check do not fit in a "
            f"level of {hold * 1e9:g} ns")
    output = []
    for index, dbm in enumerate(levels_dbm):
        stop = origin + (index + 1) * hold
        final = level_output(time, columns, dbm, stop, periods, where)
        earlier = level_output(time, columns, dbm, stop - lag, periods, where)
        if not abs(final - earlier) <= drift_db:
            raise MeasurementError(
                f"{where}: the {dbm:g} dBm level has not settled (its output moves "
                f"{final - earlier:+.3f} dB in the last {lag * 1e9:g} ns)")
        output.append(final)
    return output


def rf_table(runner, code, levels_dbm, hold):
    name = f"rf_table_code{code}"
    stop = len(levels_dbm) * hold + EDGE
    runner.run(name, "rf_table", params={"code": code, "stop": stop},
               cards={"Vamp": pwl_card("Vamp", "amp", drive_points(levels_dbm, hold))},
               outputs=("rf_table.dat",), step="rf_table")
    data = runner.folder / f"{name}.dat"
    (runner.folder / "rf_table.dat").replace(data)
    return read_rf_table(read_wrdata(data), levels_dbm, hold, where=f"{name} (code {code})")


# DETECTORS

@dataclass
class DetectorLaw:
    main_tap: float
    main_offset: float
    main_gain: float
    replica_tap: float
    replica_offset: float
    replica_gain: float
    ref_pin_ratio: float
    common_mode: float


def det_levels():
    """(RFOUT, REFIN) open-circuit amplitudes of the three levels, stepped together."""
    return [(BALANCE_V * 10 ** (step / 20), REF_SOURCE_V * 10 ** (step / 20))
            for step in (-BRACKET_DB, 0.0, BRACKET_DB)]


def read_det_law(columns, levels, first, level, periods=DET_PERIODS):
    names = ("time", "rfout", "rfsrc", "refin", "refsrc", "xdet.gm", "xdet.gr", "detm", "detr",
             "clk", "vddc")
    require(columns, names, "det_law")
    time = columns["time"]
    ones = np.ones_like(time)
    edges = rising_edges(time, columns["clk"], columns["vddc"] / 2)

    def amplitude(name, start, stop):
        return abs(phasor(time, columns[name], F0, start, stop))

    rows = []
    for index, (rf_source, ref_source) in enumerate(levels):
        end = first + index * level
        following = edges[edges > end - level / 2]
        if following.size == 0 or following[0] > end + 1e-9:
            raise MeasurementError(f"det_law: no strobe ends level {index + 1}")
        stop = following[0] - STROBE_LEAD_NS * 1e-9
        start = stop - periods * PERIOD
        if np.any((edges > start) & (edges < stop)) or start < end - level + EDGE:
            raise MeasurementError(f"det_law: the window of level {index + 1} is not clear of edges")
        row = {name: amplitude(name, start, stop)
               for name in ("rfout", "rfsrc", "refin", "refsrc", "xdet.gm", "xdet.gr")}
        for name, expected in (("rfsrc", rf_source), ("refsrc", ref_source)):
            if not abs(row[name] / expected - 1) < SOURCE_TOLERANCE:
                raise MeasurementError(
                    f"det_law: {name} is {row[name]:.5g} V in level {index + 1}, not {expected:.5g} V")

        # Amplitudes on the same time points read low alike, so the gate amplitudes are
        # scaled by the RFOUT source's set value over its reading.
        scale = rf_source / row["rfsrc"]
        row["gm"] = row["xdet.gm"] * scale
        row["gr"] = row["xdet.gr"] * scale
        row["detm"] = mean_product(time, columns["detm"], ones, start, stop)
        row["detr"] = mean_product(time, columns["detr"], ones, start, stop)
        rows.append(row)

    main_offset, main_gain = square_law_fit([row["gm"] for row in rows],
                                            [row["detm"] for row in rows])
    replica_offset, replica_gain = square_law_fit([row["gr"] for row in rows],
                                                  [row["detr"] for row in rows])
    at_reference = [row for row, (_, ref) in zip(rows, levels) if ref == REF_SOURCE_V]
    if not at_reference:
        raise MeasurementError("det_law: no level holds the reference at its own amplitude")
    return DetectorLaw(
        main_tap=float(np.mean([row["xdet.gm"] / row["rfout"] for row in rows])),
        main_offset=main_offset, main_gain=main_gain,
        replica_tap=float(np.mean([row["xdet.gr"] / row["refin"] for row in rows])),
        replica_offset=replica_offset, replica_gain=replica_gain,
        ref_pin_ratio=at_reference[0]["refin"] / at_reference[0]["refsrc"],
        common_mode=at_reference[0]["detr"])


def det_law(runner):
    levels = det_levels()
    first, level = DET_FIRST_NS * 1e-9, DET_LEVEL_NS * 1e-9
    params = {"rf_low": levels[0][0], "rf_mid": levels[1][0], "rf_high": levels[2][0],
              "ref_low": levels[0][1], "ref_mid": levels[1][1], "ref_high": levels[2][1],
              "first": first, "level": level}
    runner.run("det_law", "det_law", params=params, outputs=("det_law.dat",), clocked=True)
    return read_det_law(read_wrdata(runner.folder / "det_law.dat"), levels, first, level)


# COMPARATOR

def cmp_law(runner, common_mode):
    text = runner.run("cmp_law", "cmp_law", params={"vcm": common_mode}, clocked=True)
    return printed(text, ["flip_v"], "cmp_law")["flip_v"]


# PARAMETER FILE

SCALARS = ("det_main_tap", "det_main_offset_v", "det_main_gain_v_per_v2", "ref_source_v",
           "ref_pin_ratio", "det_replica_tap", "det_replica_offset_v",
           "det_replica_gain_v_per_v2", "cmp_offset_v")
KEYS = ("corner", "cal_drive_dbm", "drive_dbm", "codes", "pout_dbm", "vg_drv_v", "vg_pa_v") + SCALARS


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: '{text}' is not finite")
    return value


def _counted(fields, where, integer=False):
    if not fields:
        raise MeasurementError(f"{where}: no count")
    count = _number(fields[0], where)
    if count != int(count) or count < 1 or len(fields) - 1 != count:
        raise MeasurementError(f"{where}: count {fields[0]} with {len(fields) - 1} values")
    values = [_number(text, where) for text in fields[1:]]
    if integer:
        if any(value != int(value) for value in values):
            raise MeasurementError(f"{where}: codes must be whole numbers")
        values = [int(value) for value in values]
    return values


def check_parameters(parameters, vcore=None):
    """Raise unless every entry is there, consistent and in a physical range."""
    missing = [key for key in KEYS if key not in parameters]
    if missing:
        raise MeasurementError(f"parameters missing: {', '.join(missing)}")
    unknown = [key for key in parameters if key not in KEYS]
    if unknown:
        raise MeasurementError(f"unknown parameters: {', '.join(unknown)}")
    if not re.fullmatch(r"\w+", str(parameters["corner"])):
        raise MeasurementError(f"corner name '{parameters['corner']}' is not a single word")

    drives = list(parameters["drive_dbm"])
    codes = list(parameters["codes"])
    if not drives or np.any(np.diff(drives) <= 0):
        raise MeasurementError("drive_dbm must hold at least one level, in ascending order")
    if not 1 <= len(codes) <= 5 or np.any(np.diff(codes) <= 0) or not all(0 <= c <= 31 for c in codes):
        raise MeasurementError("codes must be one to five ascending codes from 0 to 31")
    if parameters["cal_drive_dbm"] not in drives:
        raise MeasurementError("the calibration drive is not a level of the table")
    table = parameters["pout_dbm"]
    if sorted(table) != codes:
        raise MeasurementError("pout_dbm must hold exactly one row for each tabulated code")

    def bounded(name, values, low, high):
        for value in np.atleast_1d(values):
            if not (math.isfinite(value) and low < value < high):
                raise MeasurementError(f"{name} = {value:.6g} lies outside ({low:g}, {high:g})")

    for code in codes:
        if len(table[code]) != len(drives):
            raise MeasurementError(f"pout_dbm of code {code} has {len(table[code])} levels, "
                                   f"not {len(drives)}")
        bounded(f"pout_dbm of code {code}", table[code], -60.0, 30.0)
    supply = vcore if vcore is not None else 2.0
    for name in ("vg_drv_v", "vg_pa_v"):
        if len(parameters[name]) != 32:
            raise MeasurementError(f"{name} must hold 32 values")
        bounded(name, parameters[name], 0.0, supply)
    tabulated = [parameters["vg_drv_v"][code] for code in codes]
    if np.any(np.diff(tabulated) <= 0):
        raise MeasurementError("vg_drv_v does not rise from one tabulated code to the next, so "
                               "the code weights are undefined")
    for side in ("main", "replica"):
        bounded(f"det_{side}_tap", parameters[f"det_{side}_tap"], 0.0, 1.0)
        bounded(f"det_{side}_offset_v", parameters[f"det_{side}_offset_v"], 0.0, supply)
        bounded(f"det_{side}_gain_v_per_v2", parameters[f"det_{side}_gain_v_per_v2"], 0.0, 1e3)
    bounded("ref_source_v", parameters["ref_source_v"], 0.0, 1.0)
    bounded("ref_pin_ratio", parameters["ref_pin_ratio"], 0.5, 1.05)
    bounded("cmp_offset_v", parameters["cmp_offset_v"], -0.04, 0.04)


def format_parameters(parameters):
    def numbers(values):
        return " ".join(f"{value:.9g}" for value in values)

    lines = [f"corner {parameters['corner']}",
             f"cal_drive_dbm {parameters['cal_drive_dbm']:.9g}",
             f"drive_dbm {len(parameters['drive_dbm'])} {numbers(parameters['drive_dbm'])}",
             f"codes {len(parameters['codes'])} {' '.join(str(c) for c in parameters['codes'])}"]
    lines += [f"pout_dbm {code} {numbers(parameters['pout_dbm'][code])}"
              for code in parameters["codes"]]
    lines += [f"{name} 32 {numbers(parameters[name])}" for name in ("vg_drv_v", "vg_pa_v")]
    lines += [f"{name} {parameters[name]:.9g}" for name in SCALARS]
    return "\n".join(lines) + "\n"


def write_parameters(path, parameters, vcore=None):
    check_parameters(parameters, vcore)
    text = format_parameters(parameters)
    Path(path).write_text(text)
    return text


def read_parameters(path, vcore=None):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    parameters = {}
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{number}"
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        key, values = fields[0], fields[1:]
        if key not in KEYS:
            raise MeasurementError(f"{where}: unknown key {key}")
        if key != "pout_dbm" and key in parameters:
            raise MeasurementError(f"{where}: {key} given twice")
        if key == "corner":
            if len(values) != 1:
                raise MeasurementError(f"{where}: corner takes one name")
            parameters[key] = values[0]
        elif key in ("drive_dbm", "vg_drv_v", "vg_pa_v"):
            parameters[key] = _counted(values, where)
        elif key == "codes":
            parameters[key] = _counted(values, where, integer=True)
        elif key == "pout_dbm":
            if len(values) < 2:
                raise MeasurementError(f"{where}: pout_dbm needs a code and its levels")
            code = _number(values[0], where)
            if code != int(code) or int(code) in table:
                raise MeasurementError(f"{where}: pout_dbm code {values[0]} is not a new code")
            table[int(code)] = [_number(text, where) for text in values[1:]]
            parameters[key] = table
        else:
            if len(values) != 1:
                raise MeasurementError(f"{where}: {key} takes one value")
            parameters[key] = _number(values[0], where)
    check_parameters(parameters, vcore)
    return parameters


# PROCEDURE

def environment():
    names = ("HEADER", "NETLIST", "DIR", "CORNER", "SEED", "VCORE")
    missing = [f"SIGNOFF_{name}" for name in names if f"SIGNOFF_{name}" not in os.environ]
    if missing:
        raise MeasurementError(f"not set: {', '.join(missing)}")
    told = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    for name in ("header", "netlist"):
        if not Path(told[name]).is_file():
            raise MeasurementError(f"SIGNOFF_{name.upper()}: no such file {told[name]}")
    if not Path(told["dir"]).is_dir():
        raise MeasurementError(f"SIGNOFF_DIR: no such folder {told['dir']}")
    told["vcore"] = _number(told["vcore"], "SIGNOFF_VCORE")
    return told


def extract(told, report=print):
    runner = Runner(Path(told["dir"]), Path(told["header"]), Path(told["netlist"]),
                    stdcell=Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                    / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    sample = bool(told["seed"].strip())
    levels = (CAL_DRIVE_DBM,) if sample else DRIVE_DBM
    hold = (SAMPLE_LEVEL_NS if sample else LEVEL_NS) * 1e-9

    # BLOCK SIMULATIONS
    vg_drv, vg_pa = bias_law(runner)
    table = {code: rf_table(runner, code, levels, hold) for code in CODES}
    detectors = det_law(runner)
    flip = cmp_law(runner, detectors.common_mode)

    for step, seconds in runner.cpu.items():
        report(f"model_params: {step} took {seconds:.1f} s of CPU")
    report(f"model_params: all steps took {sum(runner.cpu.values()):.1f} s of CPU")
    if np.any(np.diff(vg_drv) <= 0):
        report("model_params: note that VG_DRV does not rise at every code")

    corner = told["corner"] + (f"_sample_{told['seed'].strip()}" if sample else "")
    return {
        "corner": corner,
        "cal_drive_dbm": CAL_DRIVE_DBM,
        "drive_dbm": list(levels),
        "codes": list(CODES),
        "pout_dbm": table,
        "vg_drv_v": vg_drv,
        "vg_pa_v": vg_pa,
        "det_main_tap": detectors.main_tap,
        "det_main_offset_v": detectors.main_offset,
        "det_main_gain_v_per_v2": detectors.main_gain,
        "ref_source_v": REF_SOURCE_V,
        "ref_pin_ratio": detectors.ref_pin_ratio,
        "det_replica_tap": detectors.replica_tap,
        "det_replica_offset_v": detectors.replica_offset,
        "det_replica_gain_v_per_v2": detectors.replica_gain,
        "cmp_offset_v": flip,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cavpa_meas.model_params",
        description="Block simulations at the sign-off corner or sample, and the parameter file "
                    "of the real-number model.")
    parser.add_argument("out", type=Path, help="parameter file to write")
    args = parser.parse_args(argv)

    try:
        args.out.unlink(missing_ok=True)
        told = environment()
        parameters = extract(told)
        write_parameters(args.out, parameters, told["vcore"])
        read_parameters(args.out, told["vcore"])
    except MeasurementError as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
