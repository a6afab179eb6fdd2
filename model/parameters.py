"""Model parameters: the panel card, the line timing and what the block runs measure."""

import math
from dataclasses import dataclass, field, replace

import numpy as np

BOLTZMANN = 1.380649e-23

# Panel card and bench panel
COX = 1.73e-4
VT = 0.5
LAMBDA = 0.02
VS = 0.04
DRIVE_W, DRIVE_L = 60e-6, 3e-6
SCAN_W, SCAN_L = 40e-6, 4e-6
C_PIXEL = 0.5e-12
LINE_R, LINE_C, SECTIONS = 3e3, 6e-12, 10
SCAN_HIGH, SCAN_LOW, SCAN_EDGE = 8.0, -2.0, 200e-9
VCOL, VPRE = 1.8, 0.4

# Held capacitors
C_CB = 8e-12
C_CST2 = 20e-12

# Short line, from the program step's first clock (sequencer counts)
CLOCK = 50e-9
SLEW_END = 20 * CLOCK
FINE_START = 50 * CLOCK
SCAN_FALL = 70 * CLOCK
READ_TIME = 76 * CLOCK - 5e-9

LSB = 1e-9
GM_OUTPUT = 1.8
LEVELS = ("coarse", "settling", "fine")


@dataclass(frozen=True)
class GmLevel:
    """One output level of Gm: small-signal gm and current limit, and the output current
    measured against input (ns less rf) at each of several output voltages."""

    gm: float
    limit: float
    output_conductance: float = 0.0
    inputs: tuple = ()
    outputs: tuple = ()
    currents: tuple = ()
    coupling_inputs: tuple = ()
    coupling: tuple = ()
    transcapacitance: tuple = ()

    def swing_charge(self, vin, rate):
        """Output current that the inner nodes give while the input moves at `rate` (V/s)."""
        if not self.transcapacitance:
            return np.zeros_like(np.asarray(vin, dtype=float))
        return -np.interp(np.abs(vin), self.coupling_inputs, self.transcapacitance) * rate

    def reference_shift(self, vin):
        """How far Gm's inner nodes lift the held reference at input `vin`, odd in vin."""
        if not self.coupling:
            return np.zeros_like(np.asarray(vin, dtype=float))
        magnitude = np.interp(np.abs(vin), (0.0, *self.coupling_inputs), (0.0, *self.coupling))
        return np.sign(vin) * magnitude

    def current(self, vin, vout):
        """Output current, interpolated in the measured table, or else a tanh of gm and limit."""
        vin = np.asarray(vin, dtype=float)
        if not self.inputs:
            return self.limit * np.tanh(self.gm * vin / self.limit) - self.output_conductance * (vout - GM_OUTPUT)
        curves = np.array([np.interp(vin, self.inputs, row) for row in self.currents])
        outputs = np.asarray(self.outputs)
        vout = np.clip(np.broadcast_to(np.asarray(vout, dtype=float), vin.shape), outputs[0], outputs[-1])
        upper = np.clip(np.searchsorted(outputs, vout), 1, len(outputs) - 1)
        weight = (vout - outputs[upper - 1]) / (outputs[upper] - outputs[upper - 1])
        columns = np.arange(vin.size).reshape(vin.shape)
        low = curves[upper - 1, columns] if vin.ndim else curves[upper - 1]
        high = curves[upper, columns] if vin.ndim else curves[upper]
        return (1 - weight) * low + weight * high

    def balanced_input(self, output_voltage):
        """The input at which the output current is zero with the output at `output_voltage`."""
        low, high = -0.1, 0.1
        for _ in range(60):
            middle = 0.5 * (low + high)
            if float(self.current(middle, output_voltage)) < 0:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


@dataclass(frozen=True)
class Parameters:
    """Everything the model needs at one corner and mobility."""

    mobility: float
    icol: float
    code: int
    temp: float
    gm: dict
    r_ns: float
    sense_omega: float
    sense_zeta: float
    gm_sens: float
    a1_gain: float
    a1_pole: float
    gm_sink: float
    gm_mreg: float
    i_dac: float
    cb_step: float
    balance_offset: float
    c_dataline: float = LINE_C
    c_nc: float = LINE_C
    cb_voltage: float = 1.75
    c_gm_output: float = 0.0
    start_charge: float = 0.0
    sense_currents: tuple = ()
    sense_voltages: tuple = ()
    # the sense path with R_ns doubled, as every code below UPPER_CODE sees it
    r_ns_low: float = 0.0
    sense_omega_low: float = 0.0
    sense_zeta_low: float = 0.0
    sense_currents_low: tuple = ()
    sense_voltages_low: tuple = ()
    density_macro: float = 0.0
    density_panel: float = 0.0
    extra: dict = field(default_factory=dict)

    def with_changes(self, **changes):
        return replace(self, **changes)

    def sense_static(self, excess, low=False):
        """ns for an excess current into NC: the measured curve, or R_ns where there is none.
        With low, the curve and R_ns of the doubled range."""
        currents, voltages, r_ns = ((self.sense_currents_low, self.sense_voltages_low, self.r_ns_low) if low
                                    else (self.sense_currents, self.sense_voltages, self.r_ns))
        if currents:
            return np.interp(excess, currents, voltages)
        return r_ns * np.asarray(excess)

    @property
    def kelvin(self):
        return self.temp + 273.15


# Panel transistors

def beta(width, length, mobility):
    """Square-law factor mu Cox W / L of a panel TFT, mobility in cm2/Vs."""
    return mobility * 1e-4 * COX * width / length


def effective_overdrive(vgs):
    """The TFT card's smooth turn-on: vs ln(1 + exp((Vgs - Vt) / vs))."""
    overdrive = vgs - VT
    if overdrive > 0:
        return overdrive + VS * math.log1p(math.exp(-overdrive / VS))
    return VS * math.log1p(math.exp(overdrive / VS))


def tft_current(beta_value, vd, vg, vs):
    """Drain current of the card's TFT, symmetric in drain and source."""
    veff_s = effective_overdrive(vg - vs)
    veff_d = effective_overdrive(vg - vd)
    return 0.5 * beta_value * (veff_s ** 2 - veff_d ** 2) * (1 + LAMBDA * abs(vd - vs))


def pixel_gate_for(current, mobility, drain_voltage):
    """Gate voltage at which the drive TFT carries `current`, by the square law."""
    b = beta(DRIVE_W, DRIVE_L, mobility)
    low, high = VT - 0.5, VT + 10.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        if tft_current(b, drain_voltage, middle, 0.0) < current:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# Column ladder

def bank_node_voltages(icol):
    """Voltage of each ladder node with icol/10 in every bank, as the bench panel biases them."""
    section = LINE_R / SECTIONS
    bank = icol / SECTIONS
    voltages = []
    drop = 0.0
    for k in range(SECTIONS):
        drop += section * bank * (SECTIONS - k)
        voltages.append(VCOL - drop)
    return voltages


def ladder_share(icol):
    """Share of the far-end pixel's current that the banks give up, through their output conductance.

    The pixel's own current drops node k by k sections' resistance, and each bank's
    current falls by lambda I / (1 + lambda V) times that drop. The loop balances
    net current at NC, so the pixel is programmed high by this share.
    """
    section = LINE_R / SECTIONS
    bank = icol / SECTIONS
    total = 0.0
    for k, voltage in enumerate(bank_node_voltages(icol), 1):
        total += LAMBDA * bank / (1 + LAMBDA * voltage) * section * k
    return total


def far_end_voltage(icol, ipixel=0.0):
    return bank_node_voltages(icol)[-1] - LINE_R * ipixel

# Codes below 128 open the short program step at eight times their current for 12 cycles,
# and codes from 128 to 255 at four times
BOOST_CYCLES = 12
BOOST_FACTOR = 8
BOOST_CODE = 128
BOOST_FACTOR_MID = 4

# Gm's levels and R_ns by code: from 512 the settling and fine levels with R_ns, from 256
# the settling level, below 256 the coarse level alone, and R_ns doubled below 512
UPPER_CODE = 512
MIDDLE_CODE = 256
