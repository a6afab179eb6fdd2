"""The transistor line: the program bench's deck, read at run time and run through the sign-off header."""

import re

from model.simulation import ROOT, SimulationError, figures, run, standard_cells

PROGRAM_DECK = ROOT / "benches" / "program.spice"
ROW_PARAMETERS = ("data_code", "icol", "t_addr_us", "pixel_mu")


def line_deck(header, netlist, point, saves=()):
    """The program bench at `point` (data_code, icol, t_addr_us, pixel_mu), with absolute includes.

    The row's values replace the deck's own defaults on its parameter line, and
    sequencer_cosim.spice is inlined with $ROOT resolved, as sign-off does for a deck bench.
    """
    missing = [name for name in ROW_PARAMETERS if name not in point]
    if missing:
        raise SimulationError(f"the line needs {', '.join(missing)}")
    try:
        lines = PROGRAM_DECK.read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {PROGRAM_DECK}: {error}") from None

    title, body = lines[0], lines[1:]
    defaults = [k for k, line in enumerate(body) if line.startswith(".param") and "data_code=" in line]
    if len(defaults) != 1:
        raise SimulationError(f"{PROGRAM_DECK}: no single .param line with data_code")
    body[defaults[0]] = ".param " + " ".join(f"{name}={point[name]:.9g}" for name in ROW_PARAMETERS)

    out = [f"{title} (model bench copy)", f".include {header}", f".include {netlist}",
           f".include {standard_cells()}"]
    for line in body:
        include = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if include and include[1].endswith("sequencer_cosim.spice"):
            text = (ROOT / include[1]).read_text().replace("$ROOT", str(ROOT))
            out += text.splitlines()
        elif include and not include[1].startswith("/"):
            out.append(f".include {ROOT / include[1]}")
        elif line.lower().startswith(".save") and saves:
            out.append(line + " " + " ".join(saves))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def transistor_line(folder, header, netlist, point, temp, saves=(), stem="line"):
    """Run the line and return the programmed current in nA and the error in % of Idata."""
    output = run(folder, stem, line_deck(header, netlist, point, saves), temp)
    values = figures(output, ("ipix_na", "err_pct"))
    return values["ipix_na"], values["err_pct"], output
