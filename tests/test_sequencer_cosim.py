"""Sequencer run through ngspice's d_cosim against the line table."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FRAGMENT = ROOT / "benches" / "sequencer_cosim.spice"

VDDL = 1.2
# The co-simulation top makes its own clock, rising on every multiple of 50 ns
CLOCK = 50e-9
EDGE = 2e-9

# Outputs follow a clock edge after d_cosim's 10 ns delay, 2 ns of digital
# buffers and the output bridge's 1 ns ramp, so half a clock still tells
# cycles apart.
LATENCY_LIMIT = CLOCK / 2

SHORT_PROGRAM = 70
LONG_PROGRAM = 310

# Codes below 128 run at eight times their value, and codes from 128 to 255 at four
# times, for the first 12 program cycles of a short line and the first 40 of a long one
SHORT_BOOST = 12
LONG_BOOST = 40
BOOST_FACTOR = 8

# The first line after reset stays 60 more cycles at the first regulate cycle
FIRST_EXTRA = 60
STRETCH_AT = 11

# Three lines: a short one at code 1000, the first after reset, a long one at code 10
# and a short one at code 300
LINES = [(10, False, 1000), (250, True, 10), (665, False, 300)]
DATA_CHANGES = (5e-6, 30e-6)
STOP = 43e-6


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise ValueError(f"{path}: no wrdata header")
        columns = {name: [] for name in header}
        for number, text in enumerate(handle, start=2):
            fields = text.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from None
            for name, value in zip(header, values):
                columns[name].append(value)
    if len(columns["time"]) < 2:
        raise ValueError(f"{path}: fewer than two time points")
    missing = [name for name in names if name not in columns]
    if missing:
        raise KeyError(f"{path}: no column for {', '.join(missing)}")
    return {name: columns[name] for name in ["time", *names]}


def crossings(time, values, level):
    """Rising and falling times where values cross level, interpolated linearly."""
    if len(time) != len(values) or len(time) < 2:
        raise ValueError("time and values must be equal and hold two points at least")
    rising, falling = [], []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) == (after < 0):
            continue
        fraction = before / (before - after)
        moment = time[index - 1] + fraction * (time[index] - time[index - 1])
        (rising if after >= 0 else falling).append(moment)
    return rising, falling


def level_at(time, values, moment):
    index = next(i for i, t in enumerate(time) if t >= moment)
    return values[index]


def clock_edge(index):
    """Time of rising clock edge index inside the co-simulation top."""
    return index * CLOCK


def line_edges(code, long, first=False):
    """Rising and falling cycles of the checked outputs, from the line table."""
    program = LONG_PROGRAM if long else SHORT_PROGRAM
    release = 98 + program
    levels = {
        "top": {"p_gm_c": ([92], [112]), "p_gm_m": ([46, 112], [70, 72 + program]),
                "p_gm_f": ([70, 72 + program], [90, release])},
        "mid": {"p_gm_c": ([46, 92], [70, 112]), "p_gm_m": ([70, 112], [90, release]), "p_gm_f": ([], [])},
        "low": {"p_gm_c": ([46, 92], [90, release]), "p_gm_m": ([], []), "p_gm_f": ([], [])},
    }
    edges = {
        "p_scan": ([0, 92], [10, 92 + program]),
        "p_scan_b": ([10, 92 + program], [0, 92]),
        "p_prog": ([92], [release]),
        "p_reg": ([101 + program], [43]),
        **levels["top" if code >= 512 else "mid" if code >= 256 else "low"],
    }
    boost = code * BOOST_FACTOR if code < 128 else code * 4 if code < 256 else code
    boost_end = 92 + (LONG_BOOST if long else SHORT_BOOST)
    for bit in range(10):
        during, after = boost >> bit & 1, code >> bit & 1
        if during and after:
            on = ([92], [release])
        elif during:
            on = ([92], [boost_end])
        elif after:
            on = ([boost_end], [release])
        else:
            on = ([], [])
        edges[f"p_bits{bit}"] = on
        edges[f"p_bits{bit}_b"] = (on[1], on[0])
    if first:
        def stretch(cycle):
            return cycle + FIRST_EXTRA if cycle > STRETCH_AT else cycle
        edges = {name: ([stretch(c) for c in rising], [stretch(c) for c in falling])
                 for name, (rising, falling) in edges.items()}
    return edges


def expected_edges():
    """Every line's edges, and the range phase, which moves only where a line changes range."""
    expected = {"p_upper": ([], []), "p_upper_b": ([], [])}
    upper = False
    for number, (start, long, code) in enumerate(LINES):
        for name, (rising, falling) in line_edges(code, long, first=number == 0).items():
            both = expected.setdefault(name, ([], []))
            both[0].extend(clock_edge(start + cycle) for cycle in rising)
            both[1].extend(clock_edge(start + cycle) for cycle in falling)
        if (code >= 512) != upper:
            upper = code >= 512
            expected["p_upper"][0 if upper else 1].append(clock_edge(start))
            expected["p_upper_b"][1 if upper else 0].append(clock_edge(start))
    return expected


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def step(before, after, moment):
    return pwl([(0, before), (moment, before), (moment + EDGE, after)])


def steps(levels):
    """A level for each line, changed at DATA_CHANGES between lines."""
    points = [(0, levels[0])]
    for moment, before, after in zip(DATA_CHANGES, levels, levels[1:]):
        points += [(moment, before), (moment + EDGE, after)]
    return pwl(points)


def write_deck(folder, fragment):
    """Bench deck around the fragment: reset, then the line pulses between clock edges."""
    line_points = [(0, 0)]
    for start, _, _ in LINES:
        rise = clock_edge(start) - CLOCK / 2
        line_points += [(rise, 0), (rise + EDGE, VDDL), (rise + CLOCK, VDDL), (rise + CLOCK + EDGE, 0)]

    sources = [
        f"vrst_n rst_n 0 {step(0, VDDL, 200e-9)}",
        f"vline line 0 {pwl(line_points)}",
        f"vaddr_long addr_long 0 {steps([VDDL * long for _, long, _ in LINES])}",
    ]
    for bit in range(10):
        sources.append(f"vdata{bit} data{bit} 0 {steps([VDDL * (code >> bit & 1) for _, _, code in LINES])}")

    probes = sorted(set(expected_edges()) | {"p_pre", "p_park", "p_cbpre_b", "p_reg_b", "p_prog_b"})
    deck = "\n".join([
        "Sequencer co-simulation check",
        f".param vddl={VDDL}",
        *sources,
        f".include {fragment}",
        ".control",
        "set num_threads=1",
        f"tran 5n {STOP:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt " + " ".join(f"v({name})" for name in probes),
        ".endc",
        ".end",
        "",
    ])
    path = folder / "sequencer_cosim.cir"
    path.write_text(deck)
    return path, probes


def require(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not installed")
    return path


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    require("iverilog")
    require("ngspice")
    folder = tmp_path_factory.mktemp("sequencer_cosim")

    # Build the model where the fragment looks for it
    build = folder / "build" / "rtl"
    build.mkdir(parents=True)
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(build / "sequencer.vvp"), "-s", "sequencer_cosim",
         str(ROOT / "rtl" / "sequencer_cosim.sv"), str(ROOT / "rtl" / "sequencer.sv")],
        check=True,
    )
    fragment = folder / "sequencer_cosim.spice"
    fragment.write_text(FRAGMENT.read_text().replace("$ROOT", str(folder)))
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    deck, probes = write_deck(folder, fragment)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(log)
    if run.returncode != 0:
        pytest.fail(f"ngspice exited with {run.returncode}:\n{log[-2000:]}")
    for trouble in ("error", "cannot open", "mismatched", "failed"):
        if trouble in log.lower():
            pytest.fail(f"ngspice log reports '{trouble}':\n{log[-2000:]}")

    columns = read_wrdata(folder / "waves.txt", [f"v({name})" for name in probes])
    return {name: columns[f"v({name})"] for name in probes} | {"time": columns["time"]}


def test_phase_edges_follow_the_table(waves):
    time = waves["time"]
    problems = []
    for name, (want_rising, want_falling) in expected_edges().items():
        rising, falling = crossings(time, waves[name], VDDL / 2)

        for kind, got, want in (("rising", rising, want_rising), ("falling", falling, want_falling)):
            if len(got) != len(want):
                problems.append(f"{name}: {len(got)} {kind} edges, expected {len(want)}")
                continue
            for measured, edge in zip(got, sorted(want)):
                if not 0 <= measured - edge < LATENCY_LIMIT:
                    problems.append(f"{name}: {kind} at {measured * 1e9:.1f} ns, "
                                    f"clock edge at {edge * 1e9:.1f} ns")
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("moment", [0, CLOCK / 2])
def test_outputs_idle_from_the_operating_point(waves, moment):
    time = waves["time"]
    for name in ("p_reg", "p_pre", "p_park", "p_scan_b", "p_prog_b", "p_bits0_b"):
        assert level_at(time, waves[name], moment) == pytest.approx(VDDL, abs=0.01), name
    for name in ("p_scan", "p_prog", "p_gm_c", "p_bits9", "p_cbpre_b", "p_reg_b"):
        assert level_at(time, waves[name], moment) == pytest.approx(0, abs=0.01), name


def test_table_scan_time_is_the_address_time():
    for long, address in ((False, 4e-6), (True, 16e-6)):
        rising, falling = line_edges(1000, long)["p_scan"]
        assert sum(f - r for r, f in zip(rising, falling)) * CLOCK == pytest.approx(address)


def test_table_boosts_low_codes_only():
    low = line_edges(10, True)
    assert low["p_bits4"] == ([92], [132]) and low["p_bits6"] == ([92], [132])
    assert low["p_bits1"] == ([132], [408]) and low["p_bits3"] == ([132], [408])
    assert low["p_bits1_b"] == ([408], [132])
    assert low["p_bits0"] == ([], [])

    high = line_edges(1000, False)
    assert high["p_bits3"] == ([92], [168])
    assert high["p_bits0"] == ([], [])

    short = line_edges(10, False)
    assert short["p_bits4"] == ([92], [104]) and short["p_bits1"] == ([104], [168])

    middle = line_edges(200, False)
    assert middle["p_bits9"] == ([92], [104]) and middle["p_bits7"] == ([104], [168])
    assert line_edges(300, False)["p_bits8"] == ([92], [168])


def test_table_levels_follow_the_code_range():
    assert line_edges(300, False)["p_gm_m"] == ([70, 112], [90, 168])
    assert line_edges(255, False)["p_gm_c"] == ([46, 92], [90, 168])
    assert line_edges(512, False)["p_gm_f"] == ([70, 142], [90, 168])


def test_wrdata_reader_and_crossings():
    columns = read_wrdata(CASES / "sequencer_wrdata.txt", ["v(up)", "v(down)"])
    assert columns["time"][:3] == [0.0, 1e-8, 1.2e-8]

    rising, falling = crossings(columns["time"], columns["v(up)"], 0.6)
    assert rising == pytest.approx([1.1e-8], abs=1e-15)
    assert falling == pytest.approx([3.05e-8], abs=1e-15)

    rising, falling = crossings(columns["time"], columns["v(down)"], 0.6)
    assert rising == pytest.approx([3.05e-8], abs=1e-15)
    assert falling == pytest.approx([1.1e-8], abs=1e-15)


def test_wrdata_reader_rejects_bad_input(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(CASES / "sequencer_wrdata_garbled.txt", ["v(up)"])
    with pytest.raises(KeyError):
        read_wrdata(CASES / "sequencer_wrdata.txt", ["v(missing)"])
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["v(up)"])

    headless = tmp_path / "headless.txt"
    headless.write_text(" 0.0 1.2\n 1e-9 1.2\n")
    with pytest.raises(ValueError):
        read_wrdata(headless, ["v(up)"])

    with pytest.raises(ValueError):
        crossings([0.0], [0.0], 0.6)
