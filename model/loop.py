"""The programming loop after Charisoulis, chapter 5: omega0, zeta, poles and pole placement."""

import cmath
import math

import numpy as np

from model.parameters import C_PIXEL, DRIVE_L, DRIVE_W, SCAN_L, SCAN_W, SCAN_HIGH, VT, beta


def omega_beta(gm, gm_pixel, r_ns, c_n):
    """The loop's integrator gain Gm gm_pix R / C_n (equation 5.6), in rad/s."""
    return gm * gm_pixel * r_ns / c_n


def g_alpha(gm_sens, a1_gain):
    """Conductance that A1 and Msens present at NC, gm (A1 + 1), with ro large."""
    return gm_sens * (a1_gain + 1)


def omega0(omega_b, g_a, c_nc):
    """Natural frequency of equation 5.17."""
    return math.sqrt(omega_b * g_a / c_nc)


def zeta(omega_b, g_a, c_nc, r_nc=math.inf):
    """Damping of equation 5.18. NC is held by A1, so its own 1/R_nc adds to g_alpha's damping."""
    return (g_a + 1 / r_nc) / (2 * math.sqrt(c_nc * omega_b * g_a))


def poles(omega_0, damping):
    """Both poles of s^2 + 2 zeta omega0 s + omega0^2."""
    root = cmath.sqrt(damping * damping - 1)
    return (-damping + root) * omega_0, (-damping - root) * omega_0


def step_error(t, omega_0, damping):
    """1 - Ipix/Idata of equation 5.16 after a unit step, at time t."""
    w, z = omega_0, damping
    if abs(z - 1) < 1e-9:
        return (1 + w * t) * math.exp(-w * t)
    if z < 1:
        wd = w * math.sqrt(1 - z * z)
        return math.exp(-z * w * t) * (math.cos(wd * t) + z * w / wd * math.sin(wd * t))
    root = math.sqrt(z * z - 1)
    p1, p2 = (-z + root) * w, (-z - root) * w
    return (p2 * math.exp(p1 * t) - p1 * math.exp(p2 * t)) / (p2 - p1)


def placement_limits(c_nc, omega_b, r_nc=math.inf):
    """g_alpha1 and g_alpha2 of equation 5.9: between them the poles are complex."""
    g_nc = 0.0 if math.isinf(r_nc) else 1 / r_nc
    centre = g_nc + 2 * c_nc * omega_b
    spread = 2 * math.sqrt((omega_b * c_nc + g_nc) * omega_b * c_nc)
    return centre - spread, centre + spread


def noise_bandwidth(crossover):
    """Noise bandwidth in Hz of a first-order loop crossing at `crossover` rad/s."""
    return crossover / 4


# Small-signal terms at the programmed point

def pixel_gm(current, mobility):
    return math.sqrt(2 * beta(DRIVE_W, DRIVE_L, mobility) * current)


def scan_resistance(gate_voltage, mobility):
    """On-resistance of the scan TFT with its gate at the driver's high level."""
    return 1 / (beta(SCAN_W, SCAN_L, mobility) * (SCAN_HIGH - gate_voltage - VT))


def scan_pole(gate_voltage, mobility):
    return 1 / (scan_resistance(gate_voltage, mobility) * C_PIXEL)


def dominant_pair(roots):
    """omega0 and zeta of the two slowest roots, as a second-order section."""
    slow = sorted(roots, key=lambda root: abs(root))[:2]
    product = abs(slow[0] * slow[1])
    total = -(slow[0] + slow[1]).real
    w0 = math.sqrt(product)
    return w0, total / (2 * w0)


def summary(gm, current, mobility, r_ns, c_n, sense_omega, sense_zeta, gate_voltage):
    """omega_beta, and omega0, zeta and the poles of the closed programming loop at the programmed point.

    The loop is Gm's integrator on the data line, the scan TFT pole, and the sense path from NC to ns
    as its fitted second-order section: s (s^2 + 2 zeta_s w_s s + w_s^2)(1 + s / p_scan) + w_beta w_s^2.
    """
    wb = omega_beta(gm, pixel_gm(current, mobility), r_ns, c_n)
    pole = scan_pole(gate_voltage, mobility)
    ws, zs = sense_omega, sense_zeta
    sense = np.array([1.0, 2 * zs * ws, ws * ws])
    open_loop = np.polymul(np.polymul([1.0, 0.0], sense), [1 / pole, 1.0])
    closed = np.polyadd(open_loop, [wb * ws * ws])
    roots = np.roots(closed)
    w0, z = dominant_pair(roots)
    return {"omega_beta": wb, "omega0": w0, "zeta": z, "poles": tuple(roots)}
