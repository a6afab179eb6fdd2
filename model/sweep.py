"""Sweeps of the model outside CI: the DAC range, the mobility spread and the noise against Icol."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from model import noise
from model.parameters import LSB, GmLevel, Parameters
from model.transient import program_step

CORNERS = ("tt", "ss_cold", "ff_hot")
MOBILITIES = (3.0, 30.0)
SPREAD = (3.0, 4.0, 5.0, 7.0, 10.0, 14.0, 20.0, 30.0)
CODES = np.arange(1, 1024)
ICOLS = np.linspace(0.0, 183e-6, 13)
PAGE = "model.rst"
# The function rows' bound: a line fails when its error exceeds both 2 % and 2 nA
BOUND_NA = 2.0
BOUND_FRACTION = 0.02
# The noise row's limit at Icol 183 uA
NOISE_LIMIT_NA = 2.5


def load(path):
    record = json.loads(Path(path).read_text())
    levels = {name: GmLevel(**{key: tuple(map(tuple, value)) if key == "currents" else
                                (tuple(value) if isinstance(value, list) else value)
                                for key, value in level.items()})
              for name, level in record.pop("gm").items()}
    corner = record.pop("corner")
    transistor = record.pop("transistor_err_pct")
    fields = {key: tuple(value) if isinstance(value, list) else value for key, value in record.items()}
    return corner, transistor, Parameters(gm=levels, **fields)


def runs(folder):
    """Parameters by corner and mobility from a model bench run."""
    found = {}
    for path in sorted(Path(folder).glob("spec/model/*/parameters.json")):
        corner, transistor, parameters = load(path)
        found[corner, parameters.mobility] = (transistor, parameters)
    missing = [(corner, mu) for corner in CORNERS for mu in MOBILITIES if (corner, mu) not in found]
    if missing:
        raise SystemExit(f"{folder}: no model run for {missing}")
    return found


def outside_bound(codes, error_na):
    """Runs of consecutive codes whose error exceeds both 2 nA and 2 % of the code's current,
    as (first code, last code, error of largest magnitude in nA), lowest codes first."""
    codes = np.asarray(codes)
    error_na = np.asarray(error_na, dtype=float)
    if codes.ndim != 1 or codes.shape != error_na.shape or codes.size == 0:
        raise ValueError("codes and errors must be two lists of the same length")
    if not np.all(np.isfinite(error_na)) or np.any(np.diff(codes) <= 0):
        raise ValueError("errors must be finite and codes rising")
    out = (np.abs(error_na) > BOUND_NA) & (np.abs(error_na) > BOUND_FRACTION * codes * LSB * 1e9)
    found = []
    for index in np.flatnonzero(out):
        if found and found[-1][1] == index - 1 and codes[index] == codes[index - 1] + 1:
            found[-1][1] = index
        else:
            found.append([index, index])
    return [(int(codes[first]), int(codes[last]),
             float(error_na[first + np.argmax(np.abs(error_na[first:last + 1]))])) for first, last in found]


def ranges_text(ranges):
    return "; ".join(f"{first} to {last} ({worst:.2f} nA)" if first != last else f"{first} ({worst:.2f} nA)"
                     for first, last, worst in ranges) or "none"


def error_part(found, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = {"codes": [], "spread": [], "parameters": []}
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner in CORNERS:
        for mobility in MOBILITIES:
            transistor, parameters = found[corner, mobility]
            idata = parameters.code * LSB
            at_code = 100 * (float(program_step(parameters)[0]) - idata) / idata
            table["parameters"].append((corner, mobility, parameters.gm["coarse"].gm * 1e6,
                                        parameters.gm["settling"].gm * 1e6, parameters.gm["fine"].gm * 1e6,
                                        parameters.gm["coarse"].limit * 1e6, parameters.r_ns * 1e-3,
                                        parameters.sense_omega * 1e-6, parameters.sense_zeta,
                                        parameters.gm_sink * 1e6, parameters.cb_step * 1e3,
                                        parameters.start_charge * 1e12, at_code, transistor))
            current = program_step(parameters, CODES)
            idata = CODES * LSB
            error_na = (current - idata) * 1e9
            left.plot(CODES, error_na, label=f"{corner}, {mobility:g} cm2/Vs")
            worst = int(np.argmax(np.abs(error_na)))
            table["codes"].append((corner, mobility, float(error_na[0]), float(error_na[9]),
                                   float(100 * error_na[999] / 1000), int(CODES[worst]), float(error_na[worst]),
                                   transistor, outside_bound(CODES, error_na)))
        base = found[corner, 3.0][1]
        spread = []
        for mobility in SPREAD:
            current = float(program_step(base.with_changes(mobility=mobility))[0])
            spread.append(100 * (current - base.code * LSB) / (base.code * LSB))
        right.plot(SPREAD, spread, marker="o", label=corner)
        table["spread"].append((corner, spread))
    left.set_xlabel("code")
    left.set_ylabel("error (nA)")
    left.set_title("Model error over the DAC range")
    left.legend(fontsize=6)
    right.set_xscale("log")
    right.set_xticks(SPREAD, [f"{mobility:g}" for mobility in SPREAD])
    right.minorticks_off()
    right.set_xlabel("mobility (cm2/Vs)")
    right.set_ylabel("error at code 1000 (%)")
    right.set_title("Mobility spread")
    right.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "model_error.png", dpi=90)
    return table


def noise_part(found, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = []
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        parameters = found[corner, 30.0][1]
        current = parameters.i_dac
        totals, panels = [], []
        for icol in ICOLS:
            terms = noise.samples(parameters.with_changes(icol=float(icol)), current)
            totals.append(terms["total"] * 1e9)
            panels.append(terms["panel"] * 1e9)
        axis.plot(ICOLS * 1e6, totals, label=f"{corner}, total")
        axis.plot(ICOLS * 1e6, panels, linestyle="--", label=f"{corner}, panel's share")
        table.append((corner, totals[0], totals[-1], panels[-1]))
    axis.set_xlabel("Icol (uA)")
    axis.set_ylabel("noise (nA rms)")
    axis.set_title("Model noise at 1 uA, 30 cm2/Vs")
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "model_noise.png", dpi=90)
    return table


def page(tables, commands, run):
    lines = [".. Generated by model/sweep.py from the model bench's run in " + run + "; edit the script, not this file.",
             *[f".. The {part} part was made by: {command}" for part, command in sorted(commands.items())], "",
             "Model of the programming error and noise", "=========================================", "",
             "The model follows the programming loop of T. Charisoulis, \"Wide Bandwidth - High Accuracy",
             "Control Loops in the presence of Slow Varying Signals and Applications in Active Matrix Organic",
             "Light Emitting Displays and Sensor Arrays\" (dissertation, Lehigh University, 2014), chapter 5:",
             "Gm integrates the error at ns onto the data line, the pixel turns the gate into current, and A1",
             "with Msens returns the net current at NC to ns. We integrate the whole program step in time,",
             "because the step opens with Gm at its current limit and the pixel below threshold, and then",
             "changes Gm's level twice. The loop's omega0 and zeta at the fine level are printed by the bench.", "",
             "Every parameter comes from a block run that the model bench makes at the same corner (the",
             "``model`` bench in ``signoff/balcor.toml``). Gm is a table of output current against input and",
             "output voltage at each level, with the charge its inner nodes give at the step's start and on",
             "the way down, and the lift of the held reference. The sense path from NC to ns is a measured",
             "static curve and a second-order section fitted to its AC response. The DAC, the sink's gm and",
             "the Cb hold step (through a kit buffer and a level shifter) are measured as well. The ladder's",
             "static term and the pixel and scan TFTs follow the panel card. Every figure on this page comes",
             "from the model unless a column says schematic.", ""]
    if "error" in tables:
        lines += ["Parameters and agreement at code 1000", "-------------------------------------", "",
                  "The parameters below are read from the block runs of each corner and mobility. The last",
                  "two columns are the model's error at code 1000 and the transistor line's error (schematic)",
                  "from the same run, and their difference is the model_agreement row's figure.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Corner", "     - Mobility (cm2/Vs)", "     - Gm coarse, settling, fine (uS)",
                  "     - Gm limit (uA)", "     - R_ns (kOhm)", "     - Sense path (Mrad/s, zeta)",
                  "     - Sink gm (uS)", "     - Cb hold step (mV)", "     - Start charge (pC)",
                  "     - Model (%)", "     - Transistors (%)"]
        for row in tables["error"]["parameters"]:
            corner, mobility, gc, gs, gf, limit, r_ns, omega, zeta, sink, step, charge, model, transistor = row
            lines += [f"   * - {corner}", f"     - {mobility:g}", f"     - {gc:.1f}, {gs:.1f}, {gf:.1f}",
                      f"     - {limit:.2f}", f"     - {r_ns:.1f}", f"     - {omega:.1f}, {zeta:.2f}",
                      f"     - {sink:.2f}", f"     - {step:.3f}", f"     - {charge:.3f}",
                      f"     - {model:.3f}", f"     - {transistor:.3f}"]
        lines += ["", "Error over the DAC range", "------------------------", "",
                  "Every code runs the short line (4 us address time, Icol 183 uA). Gm's levels and R_ns follow",
                  "the code's range as the sequencer sets them. The column bench programs codes 30, 100, 127,",
                  "128 and 300 on the transistors at the same point. From code 512 the program step ends at",
                  "the fine level, where a low-mobility pixel settles slowly, so the worst codes lie there.",
                  "The last column lists the codes whose error exceeds both 2 % and 2 nA, the bound of the",
                  "function rows, each run of codes with its largest error.", "",
                  ".. image:: model_error.png", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Corner", "     - Mobility (cm2/Vs)", "     - Code 1 (nA)", "     - Code 10 (nA)",
                  "     - Code 1000 (%)", "     - Worst code", "     - Worst (nA)", "     - Transistors, code 1000 (%)",
                  "     - Codes outside 2 % and 2 nA"]
        for corner, mobility, one, ten, full, code, worst, transistor, ranges in tables["error"]["codes"]:
            lines += [f"   * - {corner}", f"     - {mobility:g}", f"     - {one:.3f}", f"     - {ten:.3f}",
                      f"     - {full:.3f}", f"     - {code}", f"     - {worst:.2f}", f"     - {transistor:.3f}",
                      f"     - {ranges_text(ranges)}"]
        lines += ["", "The mobility spread at code 1000 uses the block runs made at 3 cm2/Vs.", "",
                  ".. list-table::", "   :header-rows: 1", "", "   * - Corner"]
        lines += [f"     - {mobility:g} cm2/Vs (%)" for mobility in SPREAD]
        for corner, values in tables["error"]["spread"]:
            lines += [f"   * - {corner}"] + [f"     - {value:.3f}" for value in values]
        lines.append("")
    if "noise" in tables:
        over = [corner for corner, _, full, _ in tables["noise"] if full > NOISE_LIMIT_NA]
        verdict = ("misses that row at every corner" if len(over) == len(tables["noise"]) else
                   f"misses that row at {' and '.join(over)} only" if over else "meets that row at every corner")
        lines += ["Noise against the column current", "--------------------------------", "",
                  ".. image:: model_noise.png", "",
                  "The macro's own density is the one that .noise gives at Icol 183 uA, and the panel's share",
                  "is the other pixels' channel noise at each Icol. Both are estimates, because ngspice has no",
                  "periodic noise analysis. The specification allows 2.5 nA rms at Icol 183 uA, and the model",
                  f"{verdict}; the noise bench misses it at every corner on the schematic.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Corner", "     - Icol 0 (nA)", "     - Icol 183 uA (nA)", "     - Panel's share at 183 uA (nA)"]
        for corner, zero, full, panel in tables["noise"]:
            lines += [f"   * - {corner}", f"     - {zero:.3f}", f"     - {full:.3f}", f"     - {panel:.3f}"]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", choices=("error", "noise"))
    parser.add_argument("--run", required=True)
    parser.add_argument("--out", default="doc")
    parser.add_argument("--command", required=True)
    args = parser.parse_args(argv)
    out = Path(args.out)
    found = runs(args.run)
    store = Path(args.run) / "sweep.json"
    tables = json.loads(store.read_text()) if store.exists() else {}
    tables[args.part] = error_part(found, out) if args.part == "error" else noise_part(found, out)
    commands = tables.setdefault("commands", {})
    commands[args.part] = args.command
    store.write_text(json.dumps(tables))
    (out / PAGE).write_text(page(tables, commands, args.run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
