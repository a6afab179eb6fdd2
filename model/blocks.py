"""Block runs at the bench's corner, and the model parameters read from them."""

import dataclasses
import math
import re

import numpy as np

from model.parameters import GM_OUTPUT, UPPER_CODE, GmLevel, Parameters, VCOL, VPRE
from model.simulation import ROOT, SimulationError, figures, run, standard_cells, waveforms

CORE = ROOT / "spice" / "balcor_core.spice"
PANEL = ROOT / "benches" / "panel.spice"

# Flattened node names, kept here so that a change in the front is mended in one place
NODES = {
    "mreg_gate": "xcore.xfront.g",
    "reference": "xcore.xfront.rf",
    "cb": "xcore.xfront.cb",
    "a1_out": "xcore.xfront.a1o",
    "pixel_drain": "xpanel.far",
}

# Bias nodes that the front samples in reset and holds to the end of the line, by their
# name in the front's netlist. Those present get a DC value in the operating points.
HELD_BIASES = ("mbg", "kcg")

REGULATE = {"pre", "cbpre", "reg", "ref", "park"}
BALANCE = {"pre", "byp", "sense", "bal", "gm_f"}

# The sense path is measured in both ranges of R_ns, the doubled one at this code
LOW_RANGE_CODE = 255


def range_phases(code):
    return {"upper"} if code >= UPPER_CODE else set()


LEVEL_SWITCHES = {"coarse": (0, 1), "settling": (1, 0), "fine": (1, 1)}
LEVEL_LIMIT_SWING = 0.4

# Gm's output swings from vpre up, and its sink cascode leaves saturation near the bottom
GM_OUTPUTS = (0.4, 0.5, 0.6, 0.8, 1.0, 1.4, 1.8, 2.2)
STEP_VOLTS = 1e-3

# Current into NC for the sense path's static curve, from, to, by
SENSE_SWEEP = (-0.5e-6, 1.5e-6, 5e-9)


# Core instance

def core_ports():
    text = CORE.read_text()
    found = re.search(r"(?ms)^\.subckt\s+balcor_core\s+(.*?)^(?!\+)", text)
    if not found:
        raise SimulationError(f"{CORE}: no balcor_core subcircuit")
    return found[1].replace("\n+", " ").split()


def phases():
    ports = core_ports()
    names = [port[2:] for port in ports if port.startswith("h_") and not port.endswith("_b")]
    return [name for name in names if not name.startswith("bits") and f"h_{name}_b" in ports]


def held_biases(netlist_text):
    front = re.search(r"(?ms)^\.subckt\s+front\s.*?^\.ends", netlist_text)
    body = front[0] if front else ""
    return [f"xcore.xfront.{name}" for name in HELD_BIASES if re.search(rf"\b{name}\b", body)]


def core_instance():
    nets = []
    for port in core_ports():
        nets.append({"vss": "0", "ncs": "nc", "gmin": "ns", "rego_ota": "rego"}.get(port, port))
    return "xcore " + " ".join(nets) + " balcor_core"


def phase_sources(on, vdd, code=0, timed=None):
    """Phase sources at the vdda level through 1 kOhm, with `timed` giving PWL text for some."""
    timed = timed or {}
    lines = []
    for phase in phases():
        level = vdd if phase in on else 0.0
        for suffix, value in (("", level), ("_b", vdd - level)):
            name = f"{phase}{suffix}"
            source = timed.get(name, f"dc {value:g}")
            lines += [f"vh_{name} sh_{name} 0 {source}", f"rh_{name} sh_{name} h_{name} 1k"]
    for bit in range(10):
        level = vdd if (code >> bit) & 1 else 0.0
        on = timed.get(f"bits{bit}", f"dc {level:g}")
        off = timed.get(f"bits{bit}_b", f"dc {vdd - level:g}")
        lines += [f"vh_bits{bit} sh_bits{bit} 0 {on}", f"rh_bits{bit} sh_bits{bit} h_bits{bit} 1k",
                  f"vh_bits{bit}_b sh_bits{bit}_b 0 {off}", f"rh_bits{bit}_b sh_bits{bit}_b h_bits{bit}_b 1k"]
    return lines


def alter_phases(on, vdd):
    lines = []
    for phase in phases():
        level = vdd if phase in on else 0.0
        lines += [f"alter vh_{phase} dc = {level:g}", f"alter vh_{phase}_b dc = {vdd - level:g}"]
    return lines


def supplies(vdd):
    return [f"vdda vdda 0 {vdd:g}", f"vcol_src vcol_s 0 {VCOL:g}", "rcol vcol_s vcol 100",
            f"vpre_src vpre_s 0 {VPRE:g}", "rpre vpre_s vpre 100", "iibias vdda ibias 10u", "ribias ibias 0 1g",
            *(f"vtrim{k} trim{k} 0 {vdd if k == 5 else 0:g}" for k in range(6))]


def chokes(nodes):
    """A 1 GH choke to a source pins each node at DC once its resistor is shorted, and leaves it held above."""
    lines = []
    for k, node in enumerate(nodes):
        lines += [f"vpin{k} pin{k} 0 0", f"lpin{k} pin{k} pin{k}_open 1e9",
                  f"rpin{k} pin{k}_open {node} 1e15 noisy=0"]
    return lines


def pin_lines(nodes, first=0):
    lines = []
    for k, node in enumerate(nodes, first):
        lines += [f"let held{k} = v({node})", f"alter vpin{k} dc = held{k}", f"alter rpin{k} = 1e-3"]
    return lines


def header_lines(title, header, netlist, sheets=None):
    lines = [title, f".include {header}", f".include {netlist}", f".include {CORE}", f".include {PANEL}"]
    return lines + ([f".include {sheets}"] if sheets else [])


SHEETS = ("front_gm", "front_trim", "front_trim_bit")


def gm_sheets(folder, netlist_text):
    """Gm's and the trim's subcircuits for the Gm decks, or None where the netlist has them.

    An extracted front is one flat subcircuit, so these decks then take the sheets from the
    schematic netlist that make build writes.
    """
    if all(re.search(rf"(?m)^\.subckt\s+{name}\s", netlist_text) for name in SHEETS):
        return None
    source = ROOT / "build" / "netlist" / "front.spice"
    try:
        text = source.read_text()
    except OSError as error:
        raise SimulationError(f"cannot read {source}: {error}") from None
    cells = []
    for name in SHEETS:
        found = re.search(rf"(?ms)^\.subckt\s+{name}\s.*?^\.ends", text)
        if not found:
            raise SimulationError(f"{source}: no subcircuit {name}")
        cells.append(found[0])
    path = folder / "gm_sheets.spice"
    path.write_text("\n\n".join(cells) + "\n")
    return path


# Decks

def gm_deck(header, netlist, sheets, vdd, reference=0.9):
    """Gm alone, fed by the bias block: its input swept at each level and each output voltage."""
    lines = header_lines("Model bench: Gm at each level", header, netlist, sheets)
    lines += supplies(vdd) + [
        "xbias ibias ib_reg ib_a1 ib_gm ib_s ib_dac vdda 0 bias",
        "vload_reg ib_reg 0 1.5", "vload_a1 ib_a1 0 1.5", "vload_s ib_s 0 1.5", "vload_dac ib_dac vdda -1",
        f"vref rf 0 {reference:g}", "vin gmin rf 0", f"vout gmo 0 dc {GM_OUTPUT:g} ac 1",
        "vlc level_c 0 0", "vlm level_m 0 0",
        "xgm gmin rf ib_gm level_c level_m gmo vdda 0 front_gm",
        ".control", "set num_threads=1", "set wr_vecnames", "unset wr_singlescale"]
    for name, (coarse_b, settling_b) in LEVEL_SWITCHES.items():
        lines += [f"alter vlc dc = {coarse_b * vdd:g}", f"alter vlm dc = {settling_b * vdd:g}"]
        for k, output in enumerate(GM_OUTPUTS):
            lines += [f"alter vout dc = {output:g}", f"dc vin {-LEVEL_LIMIT_SWING:g} {LEVEL_LIMIT_SWING:g} 1m",
                      f"wrdata gm_{name}_{k}.txt i(vout)"]
    lines += [f"alter vout dc = {GM_OUTPUT:g}", "ac lin 1 1meg 1meg",
              "let c_out = abs(imag(i(vout))) / (2 * pi * 1e6)", "echo \"c_out = $&c_out\"", ".endc", ".end", ""]
    return "\n".join(lines)


# Gm's program start: balance at the fine level into Cb, two clocks open, then the coarse level
# into the data line with the first error step. Times are from the program step's start.
START_OPEN = 100e-9
START_WINDOW = 300e-9
START_LOAD = 6.5e-12


def gm_start_deck(header, netlist, sheets, vdd, cb_voltage, step, reference=0.9):
    """Gm's output charge at program start: what its internal nodes give beyond the static table."""
    t0, t1 = START_OPEN, START_OPEN + START_WINDOW
    edge = HOLD_EDGE
    lines = header_lines("Model bench: Gm at the program step's start", header, netlist, sheets)
    lines += supplies(vdd) + [
        "xbias ibias ib_reg ib_a1 ib_gm ib_s ib_dac vdda 0 bias",
        "vload_reg ib_reg 0 1.5", "vload_a1 ib_a1 0 1.5", "vload_s ib_s 0 1.5", "vload_dac ib_dac vdda -1",
        f"vref rf 0 {reference:g}", f"vin gmin rf pwl(0 0 {t0:.6g} 0 {t0 + edge:.6g} {step:.6g})",
        f"vlc level_c 0 pwl(0 {vdd:g} {t0:.6g} {vdd:g} {t0 + edge:.6g} 0)", f"vlm level_m 0 {vdd:g}",
        "xgm gmin rf ib_gm level_c level_m gmo vdda 0 front_gm",
        f"vbal bal 0 pwl(0 {vdd:g} 5n {vdd:g} {5e-9 + edge:.6g} 0)", f"vcb cbh 0 {cb_voltage:.6g}",
        "xswbal cbh bal gmo 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1",
        f"vprog prog 0 pwl(0 0 {t0:.6g} 0 {t0 + edge:.6g} {vdd:g})",
        "xswprog dl prog gmo 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1",
        f"cline dl 0 {START_LOAD:g}", f"vdl dlh 0 {VPRE:g}", f"vpre0 pre 0 pwl(0 {vdd:g} {t0:.6g} {vdd:g} {t0 + edge:.6g} 0)",
        "xswpre dl pre dlh 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1",
        ".control", "set num_threads=1", f"tran 1n {t1:.6g}",
        f"meas tran dl_start find v(dl) at={t0:.6g}", f"meas tran dl_window find v(dl) at={t1:.6g}",
        ".endc", ".end", ""]
    return "\n".join(lines)


def start_charge(level, step, dl_start, dl_window):
    """Charge beyond what the static table gives over the window, integrated with the same load."""
    voltage = dl_start
    steps = 300
    for _ in range(steps):
        voltage += float(level.current(step, voltage)) * (START_WINDOW / steps) / START_LOAD
    return START_LOAD * (dl_window - voltage)


# Gm's input ramps up to COUPLING_TOP, then down again slowly, as the program step's error falls.
# On the way down we read how far Gm's inner nodes lift the held reference, and the current that
# their charge adds to the output beyond the static table, which is the swing's transcapacitance.
COUPLING_TIMES = (100e-9, 1.1e-6, 1.3e-6, 3.3e-6)
COUPLING_TOP = 0.25
COUPLING_STEPS = tuple(0.01 * k for k in range(1, 23))


def coupling_deck(header, netlist, sheets, vdd):
    """Gm with the trim block holding its reference on Cst1, as in the program step."""
    rise, top, fall, stop = COUPLING_TIMES
    lines = header_lines("Model bench: Gm's coupling onto the held reference", header, netlist, sheets)
    lines += supplies(vdd) + [
        "xbias ibias ib_reg ib_a1 ib_gm ib_s ib_dac vdda 0 bias",
        "vload_reg ib_reg 0 1.5", "vload_a1 ib_a1 0 1.5", "vload_dac ib_dac vdda -1",
        f"vref ref 0 pwl(0 {vdd:g} 50n {vdd:g} 55n 0)", f"vref_b ref_b 0 pwl(0 0 50n 0 55n {vdd:g})",
        f"vtrm trm 0 {vdd:g}", "vtrm_b trm_b 0 0",
        "* the sense bias's PMOS diode, which front_sense puts on ib_s",
        "xmps0 ib_s ib_s vdda vdda sg13_hv_pmos w=4u l=2u ng=1 m=1",
        "xtrim ib_s ref ref_b trm trm_b trim0 trim1 trim2 trim3 trim4 trim5 rf vdda 0 front_trim",
        "* ns is driven from ground, as R_ns drives it, and starts where the reference is sampled",
        "vmid mid 0 0",
        f"vin gmin mid pwl(0 0 {rise:.6g} 0 {top:.6g} {COUPLING_TOP:g} {fall:.6g} {COUPLING_TOP:g} {stop:.6g} 0)",
        f"vout gmo 0 {GM_OUTPUT:g}", "vlc level_c 0 0", "vlm level_m 0 0",
        "xgm gmin rf ib_gm level_c level_m gmo vdda 0 front_gm",
        ".control", "set num_threads=1", "set wr_vecnames", "unset wr_singlescale",
        "op", "let sampled = v(rf)", "alter vmid dc = sampled"]
    for name, (coarse_b, settling_b) in LEVEL_SWITCHES.items():
        lines += [f"alter vlc dc = {coarse_b * vdd:g}", f"alter vlm dc = {settling_b * vdd:g}",
                  f"tran 2n {stop:.6g}", f"wrdata coupling_{name}.txt v(gmin) v(rf) i(vout)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def coupling_tables(folder, levels):
    """For each level: inputs, the reference's lift, and the transcapacitance, all on the way down."""
    rise, top, fall, stop = COUPLING_TIMES
    rate = COUPLING_TOP / (stop - fall)
    tables = {}
    for name, level in levels.items():
        data = waveforms(folder / f"coupling_{name}.txt", ["v(gmin)", "v(rf)", "i(vout)"])
        time = data["x"]
        base = float(np.interp(rise, time, data["v(rf)"]))
        down = (time > fall + 50e-9) & (time < stop - 20e-9)
        inputs = data["v(gmin)"][down] - data["v(rf)"][down]
        lift = data["v(rf)"][down] - base
        extra = data["i(vout)"][down] - np.array([float(level.current(x, GM_OUTPUT)) for x in inputs])
        order = np.argsort(inputs)
        inputs, lift, extra = inputs[order], lift[order], extra[order]
        if inputs[0] > COUPLING_STEPS[0] or inputs[-1] < COUPLING_STEPS[-1]:
            raise SimulationError(f"Gm's input in the coupling run at the {name} level does not cover the table")
        tables[name] = (COUPLING_STEPS, tuple(float(np.interp(x, inputs, lift)) for x in COUPLING_STEPS),
                        tuple(float(np.interp(x, inputs, extra)) / rate for x in COUPLING_STEPS))
    return tables


def dac_deck(header, netlist, vdd, code):
    lines = header_lines(f"Model bench: DAC at code {code} from the bias block", header, netlist)
    lines += supplies(vdd) + [
        "xbias ibias ib_reg ib_a1 ib_gm ib_s ib_dac vdda 0 bias",
        "vload_reg ib_reg 0 1.5", "vload_a1 ib_a1 0 1.5", "vload_gm ib_gm vdda -1", "vload_s ib_s vdda -1",
        "vmo out vcol 0", "vmd dump vcol 0"]
    bits = [f"b{k}" for k in range(10)] + [f"bb{k}" for k in range(10)]
    for k in range(10):
        level = vdd if (code >> k) & 1 else 0.0
        lines += [f"vb{k} b{k} 0 {level:g}", f"vbb{k} bb{k} 0 {vdd - level:g}"]
    lines += ["xdac out dump " + " ".join(bits) + " ib_dac vdda 0 dac",
              ".control", "set num_threads=1", "op", "let idac = i(vmo)", "echo \"idac = $&idac\"",
              ".endc", ".end", ""]
    return "\n".join(lines)


def core_deck(header, netlist, vdd, icol, mobility, held, code, i_dac):
    """The core and panel at the balanced point: NC and ns by AC, held-gate steps, and .noise at ns."""
    pinned = [NODES["mreg_gate"], NODES["reference"], *held, NODES["cb"]]
    count = len(pinned)
    lines = header_lines("Model bench: sense path, A1 and held gates at the balanced point", header, netlist)
    lines += supplies(vdd) + phase_sources(REGULATE | range_phases(code), vdd) + [
        core_instance(),
        f"xpanel nc dl scan 0 pixel_source panel icol={icol:g} mu={mobility:g} noise=1",
        "vpix pixel_source 0 0", "vscan scan 0 0", "itest 0 nc dc 0",
        "* the pixel draws its current at the ladder's far end, so the AC test current enters there",
        f"iac 0 {NODES['pixel_drain']} dc 0 ac 1",
        *chokes(pinned),
        "* KLU breaks .noise, and the operating points need more than 100 iterations and a",
        "* 1 TOhm shunt on every node, as the front's static benches do",
        ".option sparse itl1=500 rshunt=1e12",
        ".control", "set num_threads=1", "set wr_vecnames", "unset wr_singlescale", "set sqrnoise",
        "op", *pin_lines(pinned[:count - 1]), *alter_phases(BALANCE | range_phases(code), vdd),
        "op", *pin_lines(pinned[count - 1:], count - 1), "set balanced = $curplot",
        "let ns0 = v(ns)", f"let cb0 = v({NODES['cb']})", f"let g0 = v({NODES['mreg_gate']})",
        f"let cb_up = cb0 + {STEP_VOLTS:g}", f"let g_down = g0 - {STEP_VOLTS:g}",
        "echo \"ns_balanced = $&ns0\"", "echo \"cb_balanced = $&cb0\"",
        f"alter vpin{count - 1} dc = cb_up", "op", "let ns_sink = v(ns)", "echo \"ns_sink = $&ns_sink\"",
        "setplot $balanced", f"alter vpin{count - 1} dc = cb0", "alter vpin0 dc = g_down", "op",
        "let ns_mreg = v(ns)", "echo \"ns_mreg = $&ns_mreg\"", "setplot $balanced", "alter vpin0 dc = g0",
        "* Gm lets go of Cb, so that only the sense path is left at ns",
        f"alter vh_bal dc = 0", f"alter vh_bal_b dc = {vdd:g}",
        "* The DAC joins NC at the code, as in the program step, and the test current takes",
        "* its current back out, so that the sense path is seen with the DAC's load on NC.",
        *[f"alter vh_bits{bit} dc = {vdd if (code >> bit) & 1 else 0:g}" for bit in range(10)],
        *[f"alter vh_bits{bit}_b dc = {0 if (code >> bit) & 1 else vdd:g}" for bit in range(10)],
        f"alter itest dc = {-i_dac:.6g}",
        f"dc itest {SENSE_SWEEP[0] - i_dac:.6g} {SENSE_SWEEP[1] - i_dac:.6g} {SENSE_SWEEP[2]:g}",
        "wrdata sense_dc.txt v(ns)",
        "ac dec 20 10 50meg",
        f"wrdata sense_ac.txt v(ns) v(nc) v({NODES['a1_out']})",
        "noise v(ns) iac dec 10 1k 10meg", "setplot previous", "wrdata sense_noise.txt onoise_spectrum",
        ".endc", ".end", ""]
    return "\n".join(lines)


def pwl(edges, vdd, initial, edge=None):
    """A phase as PWL from its initial level and the times at which it toggles."""
    edge = HOLD_EDGE if edge is None else edge
    level = vdd if initial else 0.0
    points = [f"0 {level:g}"]
    for time in edges:
        points.append(f"{time:.6g} {level:g}")
        level = vdd - level
        points.append(f"{time + edge:.6g} {level:g}")
    return "pwl(" + " ".join(points) + ")"


# Hold deck timing: regulate, then balance at the settling and fine levels, then the holds
HOLD_EDGE = 5e-9
HOLD_TIMES = {"regulate_end": 20e-9, "sense": 40e-9, "balance": 60e-9, "fine": 700e-9, "hold": 1.7e-6,
              "trim": 1.9e-6, "stop": 2.3e-6}


def hold_deck(header, netlist, vdd, vddl, icol, mobility, code):
    """From regulate through balance to the Cb hold, then the trim switch-over and the DAC
    onto NC with the pixel off, in time."""
    times = HOLD_TIMES
    toggles = {"cbpre": [times["regulate_end"]], "reg": [times["regulate_end"]], "ref": [times["regulate_end"]],
               "park": [times["sense"]], "sense": [times["sense"]], "byp": [times["sense"]],
               "bal": [times["balance"], times["hold"]], "gm_m": [times["balance"], times["fine"]],
               "gm_f": [times["fine"]], "trim": [times["trim"]],
               **{f"bits{bit}": [times["trim"]] for bit in range(10) if (code >> bit) & 1}}
    timed = {}
    for phase, edges in toggles.items():
        initial = phase in REGULATE and not phase.startswith("bits")
        timed[phase] = pwl(edges, vdd, initial)
        timed[f"{phase}_b"] = pwl(edges, vdd, not initial)
    probes = (("cb_before", NODES["cb"], times["hold"] - 10e-9), ("cb_after", NODES["cb"], times["trim"] - 10e-9),
              ("ns_before", "ns", times["hold"] - 10e-9), ("rf_before", NODES["reference"], times["hold"] - 10e-9),
              ("rf_held", NODES["reference"], times["trim"] - 10e-9),
              ("rf_trim", NODES["reference"], times["stop"] - 10e-9),
              ("ns_held", "ns", times["trim"] - 10e-9), ("ns_dac", "ns", times["stop"] - 10e-9))
    lines = header_lines("Model bench: Cb hold step and trim switch-over", header, netlist)
    # The balance switch and its dummy inject through their own edges, so that phase pair
    # comes through a kit buffer and a level shifter, as in the macro.
    sources = [line for line in phase_sources(REGULATE | range_phases(code), vdd, timed=timed)
               if not re.match(r"[vr]h_bal(_b)? ", line)]
    shifted = [f"vddl vddl 0 {vddl:g}",
               f"vp_bal p_bal 0 {pwl(toggles['bal'], vddl, False, edge=1e-9)}",
               f"vp_bal_b p_bal_b 0 {pwl(toggles['bal'], vddl, True, edge=1e-9)}",
               "xb_bal l_bal p_bal vddl 0 sg13g2_buf_1", "xb_bal_b l_bal_b p_bal_b vddl 0 sg13g2_buf_1",
               "xls_bal l_bal l_bal_b h_bal h_bal_b vdda 0 level_shifter"]
    lines.append(f".include {standard_cells()}")
    lines += supplies(vdd) + sources + shifted + [
        core_instance(),
        f"xpanel nc dl scan 0 pixel_source panel icol={icol:g} mu={mobility:g}",
        "vpix pixel_source 0 0", "vscan scan 0 0",
        "* 0.1 pS on every node, as the transient benches use, or the operating point fails at ss_cold",
        ".option rshunt=1e13",
        ".control", "set num_threads=1",
        f"tran 2n {times['stop']:.6g}",
        *[f"meas tran {name} find v({node}) at={time:.6g}" for name, node, time in probes],
        ".endc", ".end", ""]
    return "\n".join(lines)


# Readings

def gm_levels(folder):
    """Each level's table, with gm at the zero crossing and the limit at full swing, both at GM_OUTPUT."""
    levels = {}
    nominal = GM_OUTPUTS.index(GM_OUTPUT)
    for name in LEVEL_SWITCHES:
        sweeps = [waveforms(folder / f"gm_{name}_{k}.txt", ["i(vout)"]) for k in range(len(GM_OUTPUTS))]
        vin = sweeps[0]["x"]
        if any(len(sweep["x"]) != len(vin) or not np.allclose(sweep["x"], vin) for sweep in sweeps):
            raise SimulationError(f"Gm's sweeps at the {name} level do not share their inputs")
        currents = [sweep["i(vout)"] for sweep in sweeps]
        current = currents[nominal]
        zero = int(np.argmin(np.abs(current)))
        if zero < 2 or zero > len(vin) - 3:
            raise SimulationError(f"Gm at the {name} level never crosses zero within +/-{LEVEL_LIMIT_SWING} V")
        gm = (current[zero + 2] - current[zero - 2]) / (vin[zero + 2] - vin[zero - 2])
        limit = 0.5 * (abs(current[0]) + abs(current[-1]))
        below = currents[nominal - 1]
        conductance = (below[zero] - current[zero]) / (GM_OUTPUT - GM_OUTPUTS[nominal - 1])
        if not gm > 0 or not limit > 0:
            raise SimulationError(f"Gm at the {name} level reads gm {gm!r}, limit {limit!r}")
        levels[name] = GmLevel(float(gm), float(limit), float(conductance), tuple(float(x) for x in vin),
                               GM_OUTPUTS, tuple(tuple(float(i) for i in row) for row in currents))
    return levels


def sense_path(folder):
    data = waveforms(folder / "sense_ac.txt", ["v(ns)", "v(nc)", f"v({NODES['a1_out']})"])
    freq = np.real(data["x"])
    ns, nc, a1 = data["v(ns)"], data["v(nc)"], data[f"v({NODES['a1_out']})"]
    r_ns = abs(ns[0])
    gm_sens = 1 / abs(nc[0] - a1[0])
    gain = a1 / nc
    a1_gain = abs(gain[0])
    middle = int(np.argmin(np.abs(freq - 1e5)))
    a1_pole = abs(gain[middle]) * 2 * math.pi * freq[middle] / a1_gain

    # C_nc from NC's admittance less what A1 and Msens carry, near A1's loop crossover
    near = int(np.argmin(np.abs(freq - 1e6)))
    omega = 2 * math.pi * freq[near]
    c_nc = float(np.imag(1 / nc[near] - gm_sens * (1 - gain[near])) / omega)
    # The sense path from NC's current to ns as a second-order section, fitted where its phase
    # passes -45 degrees: 1 - x^2 = D cos(phi) and 2 zeta x = -D sin(phi), with D = R_ns / |Z|.
    phase = np.unwrap(np.angle(ns))
    past = np.flatnonzero(phase < -math.pi / 4)
    if not past.size or past[0] == 0:
        raise SimulationError("the sense path's phase never passes -45 degrees within the sweep")
    k = past[0]
    ratio = r_ns / abs(ns[k])
    x_squared = 1 - ratio * math.cos(phase[k])
    if not x_squared > 0:
        raise SimulationError(f"the sense path reads no second-order fit at {freq[k]:.3g} Hz")
    x = math.sqrt(x_squared)
    return {"r_ns": r_ns, "gm_sens": gm_sens, "a1_gain": a1_gain, "a1_pole": a1_pole, "c_nc": c_nc,
            "sense_omega": 2 * math.pi * freq[k] / x, "sense_zeta": -ratio * math.sin(phase[k]) / (2 * x)}


def sense_curve(folder, i_dac):
    """ns against the current into NC beyond the DAC's, less ns at zero."""
    data = waveforms(folder / "sense_dc.txt", ["v(ns)"])
    current, ns = np.real(data["x"]) + i_dac, np.real(data["v(ns)"])
    if not (current[0] < 0 < current[-1]):
        raise SimulationError("the sense sweep does not straddle zero current")
    rise = np.diff(ns)
    if not (rise > 0).all():
        raise SimulationError("ns does not rise steadily with the current into NC")
    zero = float(np.interp(0.0, current, ns))
    return tuple(float(x) for x in current), tuple(float(v - zero) for v in ns)


def density_at_nc(folder, r_ns, band=(1e4, 1e6)):
    data = waveforms(folder / "sense_noise.txt", ["onoise_spectrum"])
    freq, density = np.real(data["x"]), np.real(data["onoise_spectrum"])
    inside = (freq >= band[0]) & (freq <= band[1])
    if not inside.any():
        raise SimulationError("the noise sweep holds no point in its band")
    return float(np.mean(density[inside])) / r_ns ** 2


def measure(folder, header, netlist, corner, point):
    """Run every block deck and return the model's parameters with the figures read on the way."""
    vdd, temp = corner["vdd"], corner["temp"]
    netlist_text = netlist.read_text()
    held = held_biases(netlist_text)
    sheets = gm_sheets(folder, netlist_text)
    mobility, icol, code = point["pixel_mu"], point["icol"], int(point["data_code"])

    out = run(folder, "gm", gm_deck(header, netlist, sheets, vdd), temp)
    levels = gm_levels(folder)
    c_gm_output = figures(out, ["c_out"])["c_out"]
    run(folder, "coupling", coupling_deck(header, netlist, sheets, vdd), temp)
    coupling = coupling_tables(folder, levels)
    levels = {name: dataclasses.replace(level, coupling_inputs=coupling[name][0], coupling=coupling[name][1],
                                        transcapacitance=coupling[name][2])
              for name, level in levels.items()}

    out = run(folder, "dac", dac_deck(header, netlist, vdd, code), temp)
    i_dac = abs(figures(out, ["idac"])["idac"])

    # The doubled range first, because both runs write the same sense files
    i_dac_low = i_dac * LOW_RANGE_CODE / code
    run(folder, "core_low", core_deck(header, netlist, vdd, icol, mobility, held, LOW_RANGE_CODE, i_dac_low), temp)
    low = sense_path(folder)
    low_currents, low_voltages = sense_curve(folder, i_dac_low)

    out = run(folder, "core", core_deck(header, netlist, vdd, icol, mobility, held, code, i_dac), temp)
    values = figures(out, ["ns_balanced", "cb_balanced", "ns_sink", "ns_mreg"])
    sense = sense_path(folder)
    r_ns = sense["r_ns"]
    gm_sink = (values["ns_balanced"] - values["ns_sink"]) / r_ns / STEP_VOLTS
    gm_mreg = (values["ns_mreg"] - values["ns_balanced"]) / r_ns / STEP_VOLTS
    if not gm_sink > 0 or not gm_mreg > 0:
        raise SimulationError(f"held-gate steps read gm_sink {gm_sink!r}, gm_mreg {gm_mreg!r}")
    density = density_at_nc(folder, r_ns)
    sense_currents, sense_voltages = sense_curve(folder, i_dac)

    out = run(folder, "hold", hold_deck(header, netlist, vdd, corner["vddl"], icol, mobility, code), temp)
    hold = figures(out, ["cb_before", "cb_after", "ns_before", "rf_before", "rf_trim", "rf_held", "ns_held",
                         "ns_dac"])

    step = r_ns * i_dac
    out = run(folder, "gm_start", gm_start_deck(header, netlist, sheets, vdd, hold["cb_after"], step), temp)
    start = figures(out, ["dl_start", "dl_window"])
    charge = start_charge(levels["coarse"], step, start["dl_start"], start["dl_window"])

    parameters = Parameters(
        mobility=mobility, icol=icol, code=code, temp=temp, gm=levels, r_ns=r_ns, sense_omega=sense["sense_omega"], sense_zeta=sense["sense_zeta"],
        sense_currents=sense_currents, sense_voltages=sense_voltages,
        r_ns_low=low["r_ns"], sense_omega_low=low["sense_omega"], sense_zeta_low=low["sense_zeta"],
        sense_currents_low=low_currents, sense_voltages_low=low_voltages,
        gm_sens=sense["gm_sens"], a1_gain=sense["a1_gain"], a1_pole=sense["a1_pole"], gm_sink=gm_sink,
        gm_mreg=gm_mreg, i_dac=i_dac, cb_step=hold["cb_after"] - hold["cb_before"],
        balance_offset=hold["ns_before"] - hold["rf_before"], c_nc=sense["c_nc"],
        cb_voltage=hold["cb_after"], c_gm_output=c_gm_output, start_charge=charge, density_macro=density,
        extra={"gm_from_schematic": sheets is not None, "trim_step_v": hold["rf_trim"] - hold["rf_held"], "rf_hold_v": hold["rf_held"] - hold["rf_before"]})
    return parameters
