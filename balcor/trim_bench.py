"""Decks, ngspice sessions, readings and search glue for the trim bench."""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from balcor.measure import MeasurementError, read_wrdata, slope, value_at, real_number
from balcor.trim import residual_from_slopes, search_code

# Line timing in clock cycles
CLOCK = 50e-9
EDGE = 1e-9
SHORT_PROGRAM = 70
LONG_PROGRAM = 310
LEAD = 4
# Idle cycles before the first line of a simulation run: the bias mirrors take about 6 us to
# settle when the operating point fails and the run starts from a transient one.
SETTLE = 200
TAIL = 5
SLOPE_WINDOW = (120, 160)
RELTOL = 1e-5

# Codes below 128 run at eight times their current, and codes from 128 to 255 at four
# times, for the first 12 cycles of a short program step and the first 40 of a long
# one, so a short line at such a code is read from cycle 134, well after the boost.
BOOSTED_SLOPE_WINDOW = (134, 160)
SHORT_BOOST = 12
LONG_BOOST = 40
BOOST_FACTOR = 8
BOOST_FACTOR_MID = 4

# Msens is parked as a diode up to cycle 43 and balanced from 46 to 89
PARKED_CYCLE = 42
BALANCED_CYCLE = 89
# R_ns is doubled below code 512, which covers every line of the bench
R_NS_NOMINAL = 400e3

# A slope reads the residual only while Gm stays linear and the pixel stays off
DATA_LINE_RANGE = (0.2, 0.5)

# Codes
TRIM_BITS = 6
TRIM_CENTRE = 32
DAC_BITS = 10

PHASES = ("pre", "cbpre", "reg", "byp", "ref", "park", "sense", "bal", "prog", "trim", "gm_c", "gm_m", "gm_f", "upper")
IDLE_ON = ("pre", "cbpre", "reg", "ref", "park")


@dataclass(frozen=True)
class Core:
    """One core with its own panel, standing for one part."""

    name: str
    mobility: float
    trim_code: int = TRIM_CENTRE


# Line timing

def code_range(dac_code):
    """Gm's levels and R_ns follow the code: 'top' from 512, 'mid' from 256, else 'low'."""
    code = _code(dac_code, DAC_BITS, "dac_code")
    return "top" if code >= 512 else "mid" if code >= 256 else "low"


def line_schedule(program_cycles, dac_code):
    """On-intervals of each phase, the scan and the DAC bits, in clock cycles from line start."""
    p = _count(program_cycles, "program_cycles", 1)
    levels = {
        "top": {"gm_c": [(92, 112)], "gm_m": [(46, 70), (112, 72 + p)], "gm_f": [(70, 90), (72 + p, 98 + p)],
                "upper": [(0, 102 + p)]},
        "mid": {"gm_c": [(46, 70), (92, 112)], "gm_m": [(70, 90), (112, 98 + p)], "gm_f": [], "upper": []},
        "low": {"gm_c": [(46, 90), (92, 98 + p)], "gm_m": [], "gm_f": [], "upper": []},
    }[code_range(dac_code)]
    return {
        "scan": [(0, 10), (92, 92 + p)],
        "pre": [(91, 101 + p)],
        "cbpre": [(19, 101 + p)],
        "reg": [(43, 101 + p)],
        "ref": [(43, 101 + p)],
        "byp": [(44, 100 + p)],
        "park": [(44, 100 + p)],
        "sense": [(45, 99 + p)],
        "bal": [(46, 90)],
        "prog": [(92, 98 + p)],
        "trim": [(92, 98 + p)],
        **levels,
        "bits": [(92, 98 + p)],
    }


def bit_intervals(program_cycles, dac_code, bit):
    """On-intervals of one DAC bit, in clock cycles from line start, boost included."""
    p = _count(program_cycles, "program_cycles", 1)
    code = _code(dac_code, DAC_BITS, "dac_code")
    if not 0 <= bit < DAC_BITS:
        raise MeasurementError(f"bit must be from 0 to {DAC_BITS - 1}, not {bit!r}")
    boost = code * BOOST_FACTOR if code < 128 else code * BOOST_FACTOR_MID if code < 256 else code
    end = 92 + min(LONG_BOOST if p > SHORT_PROGRAM else SHORT_BOOST, 6 + p)
    during, after = (boost >> bit) & 1, (code >> bit) & 1
    if during and after:
        return [(92, 98 + p)]
    if during:
        return [(92, end)]
    if after and end < 98 + p:
        return [(end, 98 + p)]
    return []


def slope_window(dac_code):
    """Cycles of a line's program step over which its data-line slope is read."""
    code = _code(dac_code, DAC_BITS, "dac_code")
    return BOOSTED_SLOPE_WINDOW if 0 < code < 256 else SLOPE_WINDOW


def line_period(program_cycles):
    """Cycles from one line's start to the next, idle lead and tail included."""
    return LEAD + 102 + _count(program_cycles, "program_cycles", 1) + TAIL


def line_start(index, program_cycles):
    """Start time in seconds of line `index` (from 0) of a simulation run."""
    return (SETTLE + _count(index, "index", 0) * line_period(program_cycles) + LEAD) * CLOCK


def pwl(intervals, level, idle_on=False):
    """Source text at the parameter `level` inside the intervals (absolute cycles) and 0 outside.

    A phase that is on while idle sets idle_on, so that it opens inside each
    interval rather than closes.
    """
    if not isinstance(level, str) or not re.fullmatch(r"[a-z]\w*", level):
        raise MeasurementError(f"level must name a parameter, not {level!r}")
    high, low = f"{{{level}}}", "0"
    inside, outside = (low, high) if idle_on else (high, low)
    if not intervals:
        return outside
    points = [(0.0, outside)]
    last = -math.inf
    for first, stop in intervals:
        if not max(last, 0) < first < stop:
            raise MeasurementError(f"intervals {intervals} are not ordered, disjoint and after time 0")
        for cycle, state in ((first, inside), (stop, outside)):
            points.append((cycle * CLOCK, points[-1][1]))
            points.append((cycle * CLOCK + EDGE, state))
        last = stop
    return "pwl(" + " ".join(f"{time:.9g} {state}" for time, state in points) + ")"


def session_intervals(program_cycles, dac_codes):
    """Absolute on-intervals of every shared phase and of each core's DAC bits over a simulation run of lines.

    `dac_codes` holds one {core: code} per line. The cores share their phases,
    so the codes of one line must ask for the same Gm levels and R_ns.
    """
    if not dac_codes:
        raise MeasurementError("a simulation run needs at least one line")
    period = line_period(program_cycles)
    names = None
    shared = {name: [] for name in ("scan", *PHASES)}
    bits = {}
    for index, codes in enumerate(dac_codes):
        if not isinstance(codes, dict) or not codes:
            raise MeasurementError(f"line {index} has no DAC codes: {codes!r}")
        if names is None:
            names = sorted(codes)
            bits = {(name, k): [] for name in names for k in range(DAC_BITS)}
        elif sorted(codes) != names:
            raise MeasurementError(f"line {index} names cores {sorted(codes)}, not {names}")
        ranges = {code_range(_code(code, DAC_BITS, f"DAC code of {name} on line {index}")) for name, code in codes.items()}
        if len(ranges) != 1:
            raise MeasurementError(f"line {index} mixes DAC codes of the ranges {sorted(ranges)}, which need different "
                                   "Gm levels and R_ns")
        offset = SETTLE + index * period + LEAD
        schedule = line_schedule(program_cycles, next(iter(codes.values())))
        for phase in shared:
            shared[phase] += [(offset + first, offset + stop) for first, stop in schedule[phase]]
        for name, code in codes.items():
            for k in range(DAC_BITS):
                bits[name, k] += [(offset + first, offset + stop)
                                  for first, stop in bit_intervals(program_cycles, code, k)]
    return shared, bits


# Decks

def session_deck(title, header, netlist, project, temp, cores, program_cycles, dac_codes, saves, vdd):
    """A deck of consecutive lines through every core at once, each core with its own panel.

    Phases reach each core at the vdda level through 1 kOhm. The trim pins are
    DC sources named vtrimK_CORE, so a paused simulation run can alter them between lines.
    """
    if not cores:
        raise MeasurementError("no cores for the deck")
    names = [core.name for core in cores]
    if len(set(names)) != len(names) or not all(re.fullmatch(r"[a-z]\w*", name) for name in names):
        raise MeasurementError(f"core names must be distinct lower-case words, not {names}")
    if any(sorted(codes) != sorted(names) for codes in dac_codes if isinstance(codes, dict)):
        raise MeasurementError(f"every line must give a DAC code to each of {names}")
    temp = real_number(temp, "temp")
    vdd = real_number(vdd, "vdd")
    shared, bits = session_intervals(program_cycles, dac_codes)
    stop = (SETTLE + len(dac_codes) * line_period(program_cycles)) * CLOCK

    # One trim step moves Cst1 by about 50 uV, below the 90 uV that reltol=1e-4 allows on
    # a 0.9 V node (with steps of 12 uV two adjacent codes read backwards at ff_hot), so
    # the search runs tighter.
    lines = [title, f".include {header}", f".temp {temp:g}", f".option reltol={RELTOL:g}", f".include {netlist}",
             f".include {project}/spice/balcor_core.spice", f".include {project}/benches/panel.spice", ""]

    # supplies, references and scan
    lines += ["* supplies, references and the scan window",
              "vdda vdda 0 {vdd}", "vcol_src vcol_s 0 1.8", "vpre_src vpre_s 0 0.4",
              "vscan scan 0 " + pwl(shared["scan"], "vddl"), ""]

    # phases shared by the cores
    lines.append("* phases at the vdda level")
    for phase in PHASES:
        idle = phase in IDLE_ON
        lines.append(f"vh_{phase} s_{phase} 0 " + pwl(shared[phase], "vdd", idle_on=idle))
        lines.append(f"vh_{phase}_b s_{phase}_b 0 " + pwl(shared[phase], "vdd", idle_on=not idle))
    lines.append("")

    for core in cores:
        lines += _core_lines(core, bits, vdd)
        lines.append("")

    lines += [f".tran 20n {stop:.9g}", ".save " + " ".join(saves), "",
              ".control", "set num_threads=1", "set wr_vecnames", "unset wr_singlescale", ".endc", ".end", ""]
    return "\n".join(lines)


def _core_lines(core, bits, vdd):
    n = core.name
    real_number(core.mobility, f"mobility of {n}")
    pins = trim_levels(core.trim_code, vdd)
    lines = [f"* core {n} with its panel, mobility {core.mobility:g}",
             f"rcol_{n} vcol_s vcol_{n} 100 ; source impedance of the vcol reference",
             f"rpre_{n} vpre_s vpre_{n} 100 ; source impedance of the vpre reference",
             f"iibias_{n} vdda ibias_{n} 10u", f"ribias_{n} ibias_{n} 0 1g ; output resistance of the bias source",
             *(f"vtrim{k}_{n} trim{k}_{n} 0 dc {level:g}" for k, level in enumerate(pins)),
             f"xcore_{n} vdda 0 ibias_{n} vcol_{n} vpre_{n} nc_{n} nc_{n} ns_{n} ns_{n} dl_{n} rego_{n} rego_{n}",
             "+ " + " ".join(f"trim{k}_{n}" for k in range(TRIM_BITS)),
             *(f"+ h_{phase}_{n} h_{phase}_b_{n}" for phase in PHASES),
             *(f"+ h_bits{k}_{n} h_bits{k}_b_{n}" for k in range(DAC_BITS)), "+ balcor_core",
             f"xpanel_{n} nc_{n} dl_{n} scan 0 pix_{n} panel icol=10u mu={core.mobility:g}",
             f"vpix_{n} pix_{n} 0 0"]
    for phase in PHASES:
        lines.append(f"rh_{phase}_{n} s_{phase} h_{phase}_{n} 1k ; level shifter output")
        lines.append(f"rh_{phase}_b_{n} s_{phase}_b h_{phase}_b_{n} 1k ; level shifter output")
    for k in range(DAC_BITS):
        on = bits.get((n, k), [])
        lines.append(f"vh_bits{k}_{n} s_bits{k}_{n} 0 " + pwl(on, "vdd"))
        lines.append(f"vh_bits{k}_b_{n} s_bits{k}_b_{n} 0 " + pwl(on, "vdd", idle_on=True))
        lines.append(f"rh_bits{k}_{n} s_bits{k}_{n} h_bits{k}_{n} 1k ; level shifter output")
        lines.append(f"rh_bits{k}_b_{n} s_bits{k}_b_{n} h_bits{k}_b_{n} 1k ; level shifter output")
    return lines


def trim_levels(code, vdd):
    """Pin voltages trim0 to trim5 for a trim code."""
    _code(code, TRIM_BITS, "trim code")
    vdd = real_number(vdd, "vdd")
    return [vdd if (code >> k) & 1 else 0.0 for k in range(TRIM_BITS)]


def trim_commands(core_name, code, vdd):
    """ngspice commands that set a core's trim pins to a code."""
    return [f"alter vtrim{k}_{core_name} dc = {level:g}" for k, level in enumerate(trim_levels(code, vdd))]


# Interactive ngspice run

_TROUBLE = re.compile(r"(?im)^.*(\berror\b|timestep too small|aborted|no such command|unable to open|"
                      r"undefined parameter|not a valid|cannot|fatal).*$")
_TEMPERATURE = re.compile(r"Doing analysis at TEMP = ([-+\d.eE]+)")


def check_output(text, temp=None):
    """Raise on any sign of a failed ngspice command, and on an analysis at another temperature."""
    if not isinstance(text, str):
        raise MeasurementError(f"ngspice output is not text: {text!r}")
    trouble = _TROUBLE.search(text)
    if trouble:
        raise MeasurementError(f"ngspice reported: {trouble[0].strip()}")
    if temp is not None:
        found = [float(value) for value in _TEMPERATURE.findall(text)]
        if not found:
            raise MeasurementError("ngspice named no analysis temperature")
        want = real_number(temp, "temp")
        wrong = [value for value in found if abs(value - want) > 1e-6]
        if wrong:
            raise MeasurementError(f"the analysis ran at {wrong[0]:g} C, not {want:g} C")
    return text


class Session:
    """An ngspice process in pipe mode that runs one deck's transient in steps."""

    def __init__(self, deck, log, temp, command=("stdbuf", "-oL", "ngspice", "-p")):
        deck = Path(deck)
        if not deck.is_file():
            raise MeasurementError(f"{deck}: no such deck")
        self.temp = real_number(temp, "temp")
        self.log = open(log, "w")
        self.count = 0
        self.started = False
        try:
            self.process = subprocess.Popen([*command, deck.name], cwd=deck.parent, text=True, bufsize=1,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except OSError as error:
            self.log.close()
            raise MeasurementError(f"cannot start ngspice: {error}") from None
        try:
            self.command("set num_threads=1")
        except MeasurementError:
            self.process.kill()
            self.process.wait()
            self.log.close()
            raise

    def command(self, *lines):
        """Send commands, wait until ngspice has done them all, and return what it printed."""
        self.count += 1
        marker = f"trim_bench_done_{self.count}"
        text = "".join(f"{line}\n" for line in lines) + f"echo {marker}\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise MeasurementError("ngspice has stopped taking commands") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                self.log.flush()
                raise MeasurementError(f"ngspice ended during {lines!r}")
            if line.strip() == marker:
                break
            output.append(line)
        printed = "".join(output)
        self.log.write(printed)
        self.log.flush()
        return check_output(printed)

    def advance(self, time):
        """Run or resume the transient until just past `time`."""
        time = real_number(time, "time")
        output = self.command("delete all", f"stop when time > {time:.9g}", "resume" if self.started else "run")
        self.started = True
        check_output(output, self.temp)
        reached = self.now()
        if reached <= time:
            raise MeasurementError(f"the transient stopped at {reached!r} s, short of {time!r} s")
        return reached

    def now(self):
        output = self.command("let trim_bench_now = time[length(time) - 1]", "echo trim_bench_now $&trim_bench_now")
        found = re.findall(r"(?m)^trim_bench_now ([-+\d.eE]+)\s*$", output)
        if len(found) != 1:
            raise MeasurementError(f"cannot read the transient time from {output!r}")
        return real_number(float(found[0]), "transient time")

    def write(self, path, vectors):
        self.command(f"wrdata {path} " + " ".join(vectors))

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, ValueError):
            pass
        rest = self.process.stdout.read()
        code = self.process.wait()
        self.log.write(rest)
        self.log.close()
        if code != 0:
            raise MeasurementError(f"ngspice exited with code {code}")
        check_output(rest)

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.close()
        else:
            self.process.kill()
            self.process.wait()
            self.log.close()
        return False


# Readings

def data_line_slopes(path, names, start, window=SLOPE_WINDOW, limits=DATA_LINE_RANGE):
    """Slope in V/s of each core's data line over the window (cycles from the line at `start`).

    A data line that leaves `limits` inside the window has run into Gm's
    output range or turned the pixel on, so its slope says nothing about the
    residual and the reading raises.
    """
    vectors = [f"v(dl_{name})" for name in names]
    data = read_wrdata(path, vectors)
    first, stop = (start + cycle * CLOCK for cycle in window)
    inside = (data["x"] >= first) & (data["x"] <= stop)
    slopes = {}
    for name, vector in zip(names, vectors):
        slopes[name] = slope(data["x"], data[vector], first, stop)
        low, high = float(data[vector][inside].min()), float(data[vector][inside].max())
        if low < limits[0] or high > limits[1]:
            raise MeasurementError(
                f"the data line of {name} reaches {low if low < limits[0] else high:.3f} V in the reading window, "
                f"outside {limits[0]:g} to {limits[1]:g} V, so its slope ({slopes[name]:.4g} V/s) cannot give the residual")
    return slopes


def pixel_currents_na(path, names, time):
    """Each core's pixel current in nA at `time`."""
    vectors = [f"i(vpix_{name})" for name in names]
    data = read_wrdata(path, vectors)
    return {name: 1e9 * value_at(data["x"], data[vector], time) for name, vector in zip(names, vectors)}


def park_steps_mv(path, names, start):
    """Each core's ns in mV while Msens is parked as a diode less ns at the end of balance.

    Mb1 carries the same held current at both moments, so the step over R_ns is the
    parked Msens current less the balanced one.
    """
    vectors = [f"v(ns_{name})" for name in names]
    data = read_wrdata(path, vectors)
    parked, balanced = (start + cycle * CLOCK for cycle in (PARKED_CYCLE, BALANCED_CYCLE))
    return {name: 1e3 * (value_at(data["x"], data[vector], parked) - value_at(data["x"], data[vector], balanced))
            for name, vector in zip(names, vectors)}


def programmed_time(index, program_cycles):
    """When the programmed current is read on line `index`: 5 ns before the prog phase releases."""
    return line_start(index, program_cycles) + (98 + program_cycles) * CLOCK - 5e-9


def residuals_na(slopes, step, names):
    """Residual of each core from its slope at a trial code and its slope step per DAC LSB."""
    residuals = {}
    for name in names:
        if name not in slopes or name not in step:
            raise MeasurementError(f"no slope or calibration for core {name}")
        s = real_number(slopes[name], f"slope of {name}")
        residuals[name] = residual_from_slopes(s, s + real_number(step[name], f"slope step of {name}"))
    return residuals


# Search

class NeedReading(Exception):
    """A search asked for a code that has not been read yet."""

    def __init__(self, code):
        super().__init__(code)
        self.code = code


def lockstep_search(names, read_codes, rising=True, bits=TRIM_BITS):
    """One successive-approximation search per core, all cores sharing each reading.

    `read_codes({name: code})` reads every core at its code in one line and
    returns {name: residual_na}. We replay each search from the start on the
    readings so far until it asks for a code not yet read, then read together
    all the cores that wait. A core that waits on nothing rides along at its
    last code, and that reading is kept too. With rising False the residual
    falls as the code rises, and the search sees it negated. Returns
    ({name: TrimResult}, number of readings), residuals with their true sign.
    """
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise MeasurementError(f"core names must be distinct and at least one, not {names}")
    sign = 1.0 if rising else -1.0
    readings = {name: {} for name in names}
    last = {name: 1 << (bits - 1) for name in names}

    def replay(name):
        def measure(code):
            if code not in readings[name]:
                raise NeedReading(code)
            return sign * readings[name][code]
        return search_code(measure, bits)

    for count in range(bits + 2):
        results, wanted = {}, {}
        for name in names:
            try:
                results[name] = replay(name)
            except NeedReading as need:
                wanted[name] = need.code
        if not wanted:
            for result in results.values():
                result.residual_before_na *= sign
                result.residual_after_na *= sign
                result.tried = [(code, sign * value) for code, value in result.tried]
            for name in names:
                check_direction(readings[name], rising, name)
            return results, count
        codes = {name: wanted.get(name, last[name]) for name in names}
        got = read_codes(dict(codes))
        if not isinstance(got, dict) or set(got) != set(names):
            raise MeasurementError(f"a reading returned {got!r} where residuals of {names} were expected")
        for name in names:
            readings[name][codes[name]] = real_number(got[name], f"residual of {name} at code {codes[name]}")
            last[name] = codes[name]
    raise MeasurementError(f"the searches did not end within {bits + 2} readings")


def check_direction(readings, rising, label="the part"):
    """Raise unless the residuals, taken in code order, move the way the search assumed."""
    ordered = sorted(readings.items())
    for (low, below), (high, above) in zip(ordered, ordered[1:]):
        if (above > below) != rising or above == below:
            way = "rises" if rising else "falls"
            raise MeasurementError(f"the residual of {label} should {way[:-1]} with the code, "
                                   f"but reads {below!r} nA at code {low} and {above!r} nA at code {high}")
    return True


def calibrated_search(names, run_line, rising=True, bits=TRIM_BITS):
    """Search every core's code from data-line slopes, calibrated once at DAC code 1.

    `run_line({name: trim_code})` runs the next line of the simulation run and returns
    {name: slope}. The line after the first reading runs at DAC code 1 with the
    same trim codes, and the slope it adds per nA holds for every later reading.
    Returns ({name: TrimResult}, {name: slope step per nA}, lines run).
    """
    names = list(names)
    step = {}
    lines = 0

    def read_codes(codes):
        nonlocal lines
        slopes = run_line(dict(codes))
        lines += 1
        if not step:
            ones = run_line(dict(codes))
            lines += 1
            for name in names:
                if name not in slopes or name not in ones:
                    raise MeasurementError(f"no slope for core {name}")
                step[name] = real_number(ones[name], f"calibration slope of {name}") - real_number(slopes[name], f"slope of {name}")
        return residuals_na(slopes, step, names)

    results, _ = lockstep_search(names, read_codes, rising, bits)
    return results, dict(step), lines


# Input checks



def _count(value, label, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise MeasurementError(f"{label} must be an integer of at least {least}, not {value!r}")
    return value


def _code(value, bits, label):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < (1 << bits):
        raise MeasurementError(f"{label} must be an integer from 0 to {(1 << bits) - 1}, not {value!r}")
    return value
