"""Noise of the two samples: densities over the loops' noise bandwidths, plus sampled kT/C."""

import math

from model.loop import noise_bandwidth, pixel_gm
from model.parameters import BOLTZMANN, C_CB, C_CST2, C_PIXEL, bank_node_voltages

BANK_LENGTH = 3e-6
BANK_WIDTH_PER_AMP = 60e-6 / 1e-6


def ktc_current(capacitance, gm, kelvin):
    """Rms current that the kT/C voltage sampled on `capacitance` gives through `gm`."""
    return math.sqrt(BOLTZMANN * kelvin / capacitance) * gm


def panel_density(icol, mobility, kelvin):
    """Channel noise of the other pixels at NC, 8/3 kT gm summed over the banks, in A^2/Hz."""
    if icol <= 0:
        return 0.0
    bank = icol / len(bank_node_voltages(icol))
    width = BANK_WIDTH_PER_AMP * bank
    beta_bank = mobility * 1e-4 * 1.73e-4 * width / BANK_LENGTH
    gm_bank = math.sqrt(2 * beta_bank * bank)
    return len(bank_node_voltages(icol)) * 8 / 3 * BOLTZMANN * kelvin * gm_bank


def balance_crossover(p):
    """The balance loop closes through Gm's fine level, R_ns and the sink onto Cb."""
    return p.gm["fine"].gm * p.r_ns * p.gm_sink / C_CB


def program_crossover(p, current):
    return p.gm["fine"].gm * p.r_ns * pixel_gm(current, p.mobility) / (p.c_dataline + C_PIXEL)


def samples(p, current, panel=None):
    """Rms terms in the pixel current, in A: each sample, the kT/C terms and the total."""
    kelvin = p.kelvin
    panel = panel_density(p.icol, p.mobility, kelvin) if panel is None else panel
    density = p.density_macro + panel
    balance_band = noise_bandwidth(balance_crossover(p)) / (2 * math.pi)
    program_band = noise_bandwidth(program_crossover(p, current)) / (2 * math.pi)
    terms = {
        "balance": math.sqrt(density * balance_band),
        "program": math.sqrt(density * program_band),
        "ktc_cb": ktc_current(C_CB, p.gm_sink, kelvin),
        "ktc_pixel": ktc_current(C_PIXEL, pixel_gm(current, p.mobility), kelvin),
        "ktc_cst2": ktc_current(C_CST2, p.gm_mreg, kelvin),
        "panel": math.sqrt(panel * (balance_band + program_band)),
    }
    # Cst2's sample is taken out again by balancing, so it is printed and not summed
    terms["total"] = math.sqrt(sum(terms[name] ** 2 for name in ("balance", "program", "ktc_cb", "ktc_pixel")))
    return terms
