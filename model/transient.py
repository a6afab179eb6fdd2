"""The program step in time: Gm's current limit, the data line from vpre, the square-law pixel."""

import numpy as np

from model.parameters import (BOOST_CODE, BOOST_CYCLES, BOOST_FACTOR, BOOST_FACTOR_MID, C_PIXEL, CLOCK, DRIVE_L,
                              DRIVE_W, FINE_START, LAMBDA, LINE_R, MIDDLE_CODE, READ_TIME, SCAN_EDGE, SCAN_FALL,
                              SCAN_HIGH, SCAN_L, SCAN_LOW, SCAN_W, SLEW_END, UPPER_CODE, VPRE, VS, VT, beta,
                              far_end_voltage, ladder_share)

STEP = 1e-9


def overdrive(vgs):
    """The card's smooth turn-on, on arrays."""
    x = (vgs - VT) / VS
    return VS * np.logaddexp(0.0, x)


def tft(beta_value, vd, vg, vs):
    ve_s, ve_d = overdrive(vg - vs), overdrive(vg - vd)
    return 0.5 * beta_value * (ve_s ** 2 - ve_d ** 2) * (1 + LAMBDA * np.abs(vd - vs))


def scan_gate(t):
    rise = SCAN_LOW + (SCAN_HIGH - SCAN_LOW) * min(max(t / SCAN_EDGE, 0.0), 1.0)
    fall = (SCAN_HIGH - SCAN_LOW) * min(max((t - SCAN_FALL) / SCAN_EDGE, 0.0), 1.0)
    return rise - fall


def level_at(t, codes):
    """Gm's level for each code at time t: coarse below code 256, coarse then settling below
    512, else coarse, settling and fine."""
    if t < SLEW_END:
        return np.full(codes.shape, "coarse")
    upper = "settling" if t < FINE_START else "fine"
    return np.where(codes >= UPPER_CODE, upper, np.where(codes >= MIDDLE_CODE, "settling", "coarse"))


def balance_level(codes):
    """The level each code's balance ends at, which is the level its program step ends at."""
    return level_at(READ_TIME, codes)


def dac_current(t, codes, i_dac_per_code):
    """Codes below 128 run at eight times their current for the first cycles, and codes
    from 128 to 255 at four times."""
    factor = np.where(codes < BOOST_CODE, BOOST_FACTOR, np.where(codes < MIDDLE_CODE, BOOST_FACTOR_MID, 1))
    return np.where(t < BOOST_CYCLES * CLOCK, factor * codes, codes) * i_dac_per_code


def program_step(parameters, codes=None, record=False):
    """Integrate the program step for each code and return the pixel current read when Gm lets go.

    States are the data line, the pixel gate, ns and its slope, each as an array over
    codes. ns is the deviation from where balancing left it, reached from NC's excess
    current through A1, Msens and R_ns as a second-order section.
    """
    p = parameters
    codes = np.atleast_1d(np.asarray(p.code if codes is None else codes, dtype=float))
    mobility = p.mobility
    b_scan = beta(SCAN_W, SCAN_L, mobility)
    b_pixel = beta(DRIVE_W, DRIVE_L, mobility)
    share = ladder_share(p.icol)
    i_per_code = p.i_dac / p.code
    sink_step = p.gm_sink * p.cb_step
    ends = balance_level(codes)
    offset = np.zeros_like(codes)
    for name, level in p.gm.items():
        offset = np.where(ends == name, level.balanced_input(p.cb_voltage), offset)
    low = codes < UPPER_CODE
    if low.any() and not p.sense_currents_low and not p.r_ns_low:
        raise ValueError("codes below the upper range need the sense path with R_ns doubled")
    omega = np.where(low, p.sense_omega_low, p.sense_omega)
    zeta = np.where(low, p.sense_zeta_low, p.sense_zeta)

    def sense(excess):
        return np.where(low, p.sense_static(excess, low=True), p.sense_static(excess))

    c_line = p.c_dataline + p.c_gm_output

    # Gm's output held Cb's voltage until the balance switch opened, and shares that charge
    # with the data line when the program switch closes. Its inner nodes add the start charge.
    start = (p.c_dataline * VPRE + p.c_gm_output * p.cb_voltage + p.start_charge) / c_line
    dl = np.full_like(codes, start)
    gate = np.full_like(codes, VPRE)
    ns = sense(np.full_like(codes, -sink_step))
    slope = np.zeros_like(codes)
    trace = []

    def derivatives(t, state):
        dl, gate, ns, slope = state
        names = level_at(t, codes)
        i_gm = np.zeros_like(codes)
        for name, level in p.gm.items():
            chosen = names == name
            if chosen.any():
                seen = ns - level.reference_shift(ns)
                swing = level.swing_charge(seen, slope)
                i_gm = np.where(chosen, level.current(seen + offset, dl) + swing, i_gm)

        # The line charges along its length, so its far end lags the near end by I R / 2
        far_end = dl - i_gm * LINE_R / 2
        drain = tft(b_pixel, far_end_voltage(p.icol, 0.0), gate, 0.0)
        scan = tft(b_scan, far_end, scan_gate(t), gate)
        excess = dac_current(t, codes, i_per_code) - drain * (1 - share) - sink_step
        return np.array([
            (i_gm - scan) / c_line,
            scan / C_PIXEL,
            slope,
            omega * omega * (sense(excess) - ns) - 2 * zeta * omega * slope,
        ]), drain, scan

    state = np.array([dl, gate, ns, slope])
    steps = int(round(READ_TIME / STEP))
    for k in range(steps):
        t = k * STEP
        k1, drain, scan = derivatives(t, state)
        if record:
            trace.append((t, drain + scan, state[0].copy(), state[1].copy(), state[2].copy()))
        k2 = derivatives(t + STEP / 2, state + STEP / 2 * k1)[0]
        k3 = derivatives(t + STEP / 2, state + STEP / 2 * k2)[0]
        k4 = derivatives(t + STEP, state + STEP * k3)[0]
        state = state + STEP / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    final, drain, scan = derivatives(READ_TIME, state)
    current = drain + scan
    return (current, trace) if record else current
