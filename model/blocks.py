"""Block runs at the bench's corner, and the model parameters read from them."""

import math
import re

import numpy as np

from model.parameters import GmLevel, Parameters, VCOL, VPRE, LINE_C
from model.simulation import ROOT, SimulationError, figures, run, waveforms

CORE = ROOT / "spice" / "balcor_core.spice"
PANEL = ROOT / "benches" / "panel.spice"

# Flattened node names, kept here so that a change in the front is mended in one place
NODES = {
    "mreg_gate": "xcore.xfront.g",
    "reference": "xcore.xfront.rf",
    "cb": "xcore.xfront.cb",
    "a1_out": "xcore.xfront.a1o",
}

# Bias nodes that the front samples in reset and holds to the end of the line, by their
# name in the front's netlist. Those present get a DC value in the operating points.
HELD_BIASES = ("mbg", "kcg")

REGULATE = {"pre", "cbpre", "reg", "ref", "park"}
BALANCE = {"pre", "byp", "sense", "bal", "gm_f"}
LEVEL_SWITCHES = {"coarse": (0, 1), "settling": (1, 0), "fine": (1, 1)}
LEVEL_LIMIT_SWING = 0.4
STEP_VOLTS = 1e-3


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
        lines += [f"vh_bits{bit} sh_bits{bit} 0 dc {level:g}", f"rh_bits{bit} sh_bits{bit} h_bits{bit} 1k",
                  f"vh_bits{bit}_b sh_bits{bit}_b 0 dc {vdd - level:g}",
                  f"rh_bits{bit}_b sh_bits{bit}_b h_bits{bit}_b 1k"]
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


def header_lines(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", f".include {CORE}", f".include {PANEL}"]


# Decks

def gm_deck(header, netlist, vdd, reference=0.9, output=1.8):
    """Gm alone, fed by the bias block: a sweep of its input at each level and two output voltages."""
    lines = header_lines("Model bench: Gm at each level", header, netlist)
    lines += supplies(vdd) + [
        "xbias ibias ib_reg ib_a1 ib_gm ib_s ib_dac vdda 0 bias",
        "vload_reg ib_reg 0 1.5", "vload_a1 ib_a1 0 1.5", "vload_s ib_s 0 1.5", "vload_dac ib_dac vdda -1",
        f"vref rf 0 {reference:g}", "vin gmin rf 0", f"vout gmo 0 {output:g}",
        "vlc level_c 0 0", "vlm level_m 0 0",
        "xgm gmin rf ib_gm level_c level_m gmo vdda 0 front_gm",
        ".control", "set num_threads=1", "set wr_vecnames", "unset wr_singlescale"]
    for name, (coarse_b, settling_b) in LEVEL_SWITCHES.items():
        lines += [f"alter vlc dc = {coarse_b * vdd:g}", f"alter vlm dc = {settling_b * vdd:g}",
                  f"alter vout dc = {output:g}",
                  f"dc vin {-LEVEL_LIMIT_SWING:g} {LEVEL_LIMIT_SWING:g} 1m",
                  f"wrdata gm_{name}_high.txt i(vout)",
                  f"alter vout dc = {output - 0.3:g}",
                  f"dc vin {-LEVEL_LIMIT_SWING:g} {LEVEL_LIMIT_SWING:g} 1m",
                  f"wrdata gm_{name}_low.txt i(vout)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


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


def core_deck(header, netlist, vdd, icol, mobility, held):
    """The core and panel at the balanced point: NC and ns by AC, held-gate steps, and .noise at ns."""
    pinned = [NODES["mreg_gate"], NODES["reference"], *held, NODES["cb"]]
    count = len(pinned)
    lines = header_lines("Model bench: sense path, A1 and held gates at the balanced point", header, netlist)
    lines += supplies(vdd) + phase_sources(REGULATE, vdd) + [
        core_instance(),
        f"xpanel nc dl scan 0 pixel_source panel icol={icol:g} mu={mobility:g} noise=1",
        "vpix pixel_source 0 0", "vscan scan 0 0", "iac 0 nc dc 0 ac 1",
        *chokes(pinned),
        "* KLU breaks .noise, and the operating points need more than 100 iterations",
        ".option sparse itl1=500",
        ".control", "set num_threads=1", "set wr_vecnames", "unset wr_singlescale", "set sqrnoise",
        "op", *pin_lines(pinned[:count - 1]), *alter_phases(BALANCE, vdd),
        "op", *pin_lines(pinned[count - 1:], count - 1), "set balanced = $curplot",
        "let ns0 = v(ns)", f"let cb0 = v({NODES['cb']})", f"let g0 = v({NODES['mreg_gate']})",
        f"let cb_up = cb0 + {STEP_VOLTS:g}", f"let g_down = g0 - {STEP_VOLTS:g}",
        "echo \"ns_balanced = $&ns0\"", "echo \"cb_balanced = $&cb0\"",
        f"alter vpin{count - 1} dc = cb_up", "op", "let ns_sink = v(ns)", "echo \"ns_sink = $&ns_sink\"",
        "setplot $balanced", f"alter vpin{count - 1} dc = cb0", "alter vpin0 dc = g_down", "op",
        "let ns_mreg = v(ns)", "echo \"ns_mreg = $&ns_mreg\"", "setplot $balanced", "alter vpin0 dc = g0",
        "* Gm lets go of Cb, so that only the sense path is left at ns",
        f"alter vh_bal dc = 0", f"alter vh_bal_b dc = {vdd:g}",
        "ac dec 20 10 50meg",
        f"wrdata sense_ac.txt v(ns) v(nc) v({NODES['a1_out']})",
        "noise v(ns) iac dec 10 1k 10meg", "setplot previous", "wrdata sense_noise.txt onoise_spectrum",
        ".endc", ".end", ""]
    return "\n".join(lines)


def pwl(edges, vdd, initial):
    """A phase as PWL from its initial level and the times at which it toggles."""
    level = vdd if initial else 0.0
    points = [f"0 {level:g}"]
    for time in edges:
        points.append(f"{time:.6g} {level:g}")
        level = vdd - level
        points.append(f"{time + HOLD_EDGE:.6g} {level:g}")
    return "pwl(" + " ".join(points) + ")"


# Hold deck timing: regulate, then balance at the settling and fine levels, then the holds
HOLD_EDGE = 5e-9
HOLD_TIMES = {"regulate_end": 20e-9, "sense": 40e-9, "balance": 60e-9, "fine": 700e-9, "hold": 1.7e-6,
              "trim": 1.9e-6, "stop": 2.1e-6}


def hold_deck(header, netlist, vdd, icol, mobility):
    """From regulate through balance to the Cb hold and the trim switch-over, in time."""
    times = HOLD_TIMES
    toggles = {"cbpre": [times["regulate_end"]], "reg": [times["regulate_end"]], "ref": [times["regulate_end"]],
               "park": [times["sense"]], "sense": [times["sense"]], "byp": [times["sense"]],
               "bal": [times["balance"], times["hold"]], "gm_m": [times["balance"], times["fine"]],
               "gm_f": [times["fine"]], "trim": [times["trim"]]}
    timed = {}
    for phase, edges in toggles.items():
        initial = phase in REGULATE
        timed[phase] = pwl(edges, vdd, initial)
        timed[f"{phase}_b"] = pwl(edges, vdd, not initial)
    probes = (("cb_before", NODES["cb"], times["hold"] - 10e-9), ("cb_after", NODES["cb"], times["trim"] - 10e-9),
              ("ns_before", "ns", times["hold"] - 10e-9), ("rf_before", NODES["reference"], times["hold"] - 10e-9),
              ("rf_held", NODES["reference"], times["trim"] - 10e-9),
              ("rf_trim", NODES["reference"], times["stop"] - 10e-9))
    lines = header_lines("Model bench: Cb hold step and trim switch-over", header, netlist)
    lines += supplies(vdd) + phase_sources(REGULATE, vdd, timed=timed) + [
        core_instance(),
        f"xpanel nc dl scan 0 pixel_source panel icol={icol:g} mu={mobility:g}",
        "vpix pixel_source 0 0", "vscan scan 0 0",
        ".control", "set num_threads=1",
        f"tran 2n {times['stop']:.6g}",
        *[f"meas tran {name} find v({node}) at={time:.6g}" for name, node, time in probes],
        ".endc", ".end", ""]
    return "\n".join(lines)


# Readings

def gm_levels(folder):
    levels = {}
    for name in LEVEL_SWITCHES:
        high = waveforms(folder / f"gm_{name}_high.txt", ["i(vout)"])
        low = waveforms(folder / f"gm_{name}_low.txt", ["i(vout)"])
        vin, current = high["x"], high["i(vout)"]
        zero = int(np.argmin(np.abs(current)))
        if zero < 2 or zero > len(vin) - 3:
            raise SimulationError(f"Gm at the {name} level never crosses zero within +/-{LEVEL_LIMIT_SWING} V")
        gm = (current[zero + 2] - current[zero - 2]) / (vin[zero + 2] - vin[zero - 2])
        limit = 0.5 * (abs(current[0]) + abs(current[-1]))
        conductance = (low["i(vout)"][zero] - current[zero]) / 0.3
        if not gm > 0 or not limit > 0:
            raise SimulationError(f"Gm at the {name} level reads gm {gm!r}, limit {limit!r}")
        levels[name] = GmLevel(float(gm), float(limit), float(conductance))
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
    falls = np.flatnonzero(np.abs(ns) < r_ns / math.sqrt(2))
    if not falls.size:
        raise SimulationError("ns never falls 3 dB within the sweep")
    corner = 2 * math.pi * freq[falls[0]]
    return {"r_ns": r_ns, "gm_sens": gm_sens, "a1_gain": a1_gain, "a1_pole": a1_pole, "c_nc": c_nc,
            "ns_corner": corner}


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
    held = held_biases(netlist.read_text())
    mobility, icol, code = point["pixel_mu"], point["icol"], int(point["data_code"])

    run(folder, "gm", gm_deck(header, netlist, vdd), temp)
    levels = gm_levels(folder)

    out = run(folder, "dac", dac_deck(header, netlist, vdd, code), temp)
    i_dac = abs(figures(out, ["idac"])["idac"])

    out = run(folder, "core", core_deck(header, netlist, vdd, icol, mobility, held), temp)
    values = figures(out, ["ns_balanced", "cb_balanced", "ns_sink", "ns_mreg"])
    sense = sense_path(folder)
    r_ns = sense["r_ns"]
    gm_sink = (values["ns_balanced"] - values["ns_sink"]) / r_ns / STEP_VOLTS
    gm_mreg = (values["ns_mreg"] - values["ns_balanced"]) / r_ns / STEP_VOLTS
    if not gm_sink > 0 or not gm_mreg > 0:
        raise SimulationError(f"held-gate steps read gm_sink {gm_sink!r}, gm_mreg {gm_mreg!r}")
    density = density_at_nc(folder, r_ns)

    out = run(folder, "hold", hold_deck(header, netlist, vdd, icol, mobility), temp)
    hold = figures(out, ["cb_before", "cb_after", "ns_before", "rf_before", "rf_trim", "rf_held"])

    # ns pole: what the AC corner leaves once A1's loop is taken out
    from model.loop import a1_closed_pole
    a1_loop = a1_closed_pole(sense["gm_sens"], sense["a1_gain"], sense["a1_pole"], sense["c_nc"])
    inverse = 1 / sense["ns_corner"] ** 2 - 1 / a1_loop ** 2
    c_ns = math.sqrt(inverse) / r_ns if inverse > 0 else 1e-15

    parameters = Parameters(
        mobility=mobility, icol=icol, code=code, temp=temp, gm=levels, r_ns=r_ns, c_ns=c_ns,
        gm_sens=sense["gm_sens"], a1_gain=sense["a1_gain"], a1_pole=sense["a1_pole"], gm_sink=gm_sink,
        gm_mreg=gm_mreg, i_dac=i_dac, cb_step=hold["cb_after"] - hold["cb_before"],
        balance_offset=hold["ns_before"] - hold["rf_before"], c_nc=sense["c_nc"],
        cb_voltage=hold["cb_after"], density_macro=density,
        extra={"trim_step_v": hold["rf_trim"] - hold["rf_held"], "rf_hold_v": hold["rf_held"] - hold["rf_before"]})
    return parameters
