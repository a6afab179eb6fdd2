"""Model bench: block runs at the corner, the transistor line at 1 uA, and the model at the same point."""

import dataclasses
import json
import resource
import sys
import time

from model import blocks, loop, noise
from model.line import transistor_line
from model.simulation import SimulationError, path_setting, setting, spiceinit
from model.parameters import C_PIXEL, far_end_voltage, pixel_gate_for
from model.transient import program_step
from balcor.measure import MeasurementError

POINT = {"data_code": 1000, "icol": 183e-6, "t_addr_us": 4}


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def main():
    folder = path_setting("DIR")
    header, netlist = path_setting("HEADER"), path_setting("NETLIST")
    corner = {"vdd": setting("VDD"), "vddl": setting("VDDL"), "temp": setting("TEMP")}
    point = dict(POINT, pixel_mu=setting("PIXEL_MU"))
    spiceinit(folder)
    idata = point["data_code"] * 1e-9

    # Block runs
    start = cpu_seconds()
    parameters = blocks.measure(folder, header, netlist, corner, point)
    blocks_cpu = cpu_seconds() - start

    # Transistor line
    start = cpu_seconds()
    _, transistor_pct, _ = transistor_line(folder, header, netlist, point, corner["temp"])
    line_cpu = cpu_seconds() - start

    # Model
    start = cpu_seconds()
    wall = time.process_time()
    current = float(program_step(parameters)[0])
    model_pct = 100 * (current - idata) / idata
    terms = noise.samples(parameters, current)
    gate = pixel_gate_for(current, parameters.mobility, far_end_voltage(parameters.icol, current))
    summary = loop.summary(parameters.gm["fine"].gm, current, parameters.mobility, parameters.r_ns,
                           parameters.c_dataline + C_PIXEL, parameters.sense_omega, parameters.sense_zeta, gate)
    model_cpu = max(cpu_seconds() - start, time.process_time() - wall)

    figures = {
        "agree_pct": model_pct - transistor_pct,
        "model_err_pct": model_pct,
        "transistor_err_pct": transistor_pct,
        "model_noise_na": terms["total"] * 1e9,
        "model_panel_noise_na": terms["panel"] * 1e9,
        "omega_beta_mrad_s": summary["omega_beta"] * 1e-6,
        "omega0_mrad_s": summary["omega0"] * 1e-6,
        "zeta": summary["zeta"],
        "gm_fine_us": parameters.gm["fine"].gm * 1e6,
        "gm_coarse_limit_ua": parameters.gm["coarse"].limit * 1e6,
        "r_ns_kohm": parameters.r_ns * 1e-3,
        "gm_sink_us": parameters.gm_sink * 1e6,
        "cb_step_mv": parameters.cb_step * 1e3,
        "idac_na": parameters.i_dac * 1e9,
        "gm_from_schematic": float(parameters.extra.get("gm_from_schematic", False)),
        "blocks_cpu_s": blocks_cpu,
        "line_cpu_s": line_cpu,
        "model_cpu_s": model_cpu,
    }
    record = dataclasses.asdict(parameters)
    record["corner"] = setting("CORNER", number=False)
    record["transistor_err_pct"] = transistor_pct
    (folder / "parameters.json").write_text(json.dumps(record, indent=1, default=float) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
