# ============================================================================
# bits_network.py  nodal model of a switched-filter bit
# ============================================================================
import math
from dataclasses import dataclass, replace

import numpy as np

from .bits_switch import CENTRE_HZ, FINGER_WIDTH_UM, Z0, centre_index

MIM_MAX_SIDE_UM = 30.0
WIDTH_STEP_UM = 10.0
Q_INDUCTOR = 10.0

# node order of the core
RFI, RFO, HP_A, HP_B, LP_A, LP_B = range(6)
PORTS = [RFI, RFO]
INNER = [HP_A, HP_B, LP_A, LP_B]

# estimated wire loads, F
WIRE_COMMON = 10e-15
WIRE_INNER = 5e-15


@dataclass(frozen=True)
class BitDesign:
    """Element values of one bit: widths in um, C in F, L in H."""

    w_hp: float
    w_lp: float
    c_hp: float
    l_hp: float
    l_lp: float
    c_lp: float
    l_ret: float

    def as_vector(self):
        return np.array([self.w_hp, self.w_lp, self.c_hp, self.l_hp, self.l_lp, self.c_lp, self.l_ret])

    @classmethod
    def from_vector(cls, vector):
        return cls(*map(float, vector))


@dataclass(frozen=True)
class Mim:
    """A capacitor drawn as count equal squares of cap_mim_m3_1."""

    count: int
    side_um: float


def textbook(step_deg, l_ret, width_um=150.0, z0=Z0, frequency=CENTRE_HZ):
    """PI high-pass and low-pass arms from the ideal element equations, the return inductor tuned out."""
    omega = 2 * math.pi * frequency
    series = z0 * math.sin(math.radians(step_deg) / 2)
    shunt = math.tan(math.radians(step_deg) / 4) / z0
    c_lp = shunt / omega + 1 / (omega ** 2 * l_ret)
    return BitDesign(width_um, width_um, 1 / (omega * series), 1 / (omega * shunt), series / omega, c_lp, l_ret)


def inductor_admittance(inductance, frequency):
    omega = 2 * np.pi * frequency
    return 1 / (2 * np.pi * CENTRE_HZ * inductance / Q_INDUCTOR + 1j * omega * inductance)


def mim_layout(capacitance, corner, series=False):
    """Fewest squares no larger than the kit's 30 um that make the capacitance at this corner's values.

    A series capacitor takes an even count, so its halves can face opposite ways and the arm stays
    mirror-symmetric in its bottom-plate parasitics.
    """
    largest = corner.mim_cap(MIM_MAX_SIDE_UM)
    count = max(1, math.ceil(capacitance / largest - 1e-9))
    if series:
        count += count % 2
    side = math.sqrt(capacitance / count / corner.mim_area_cap) - corner.mim_dw_um
    return Mim(count, side)


def mim_value(capacitance, nominal, corner, series=False):
    """A capacitor sized at the nominal corner, evaluated at another."""
    layout = mim_layout(capacitance, nominal, series)
    return float(corner.mim_cap(layout.side_um, layout.count))


def snap(design, nominal):
    """Widths in whole 10 um (5 um fingers, even count), MIM sides on 10 nm, inductors on 10 pH."""
    def width(value):
        return max(WIDTH_STEP_UM, WIDTH_STEP_UM * round(value / WIDTH_STEP_UM))

    def cap(value, series):
        layout = mim_layout(value, nominal, series)
        return float(nominal.mim_cap(round(layout.side_um, 2), layout.count))

    def inductance(value):
        return round(value * 1e11) / 1e11

    return replace(design, w_hp=width(design.w_hp), w_lp=width(design.w_lp), c_hp=cap(design.c_hp, True),
                   c_lp=cap(design.c_lp, False), l_hp=inductance(design.l_hp), l_lp=inductance(design.l_lp),
                   l_ret=inductance(design.l_ret))


def fingers(width_um):
    return int(round(width_um / FINGER_WIDTH_UM))


def _shunt(matrix, node, admittance):
    matrix[..., node, node] += admittance


def _series(matrix, first, second, admittance):
    matrix[..., first, first] += admittance
    matrix[..., second, second] += admittance
    matrix[..., first, second] -= admittance
    matrix[..., second, first] -= admittance


def _two_port(matrix, first, second, block):
    nodes = (first, second)
    for row in range(2):
        for column in range(2):
            matrix[..., nodes[row], nodes[column]] += block[..., row, column]


def port_admittance(design, corner, nominal, high_pass):
    """2x2 admittance at rfi, rfo with one arm on, per frequency of the corner."""
    frequency = corner.frequency
    omega = 2 * np.pi * frequency
    matrix = np.zeros((len(frequency), 6, 6), dtype=complex)

    # switches, drain on the common node
    y_hp = (corner.y_on if high_pass else corner.y_off) * design.w_hp
    y_lp = (corner.y_off if high_pass else corner.y_on) * design.w_lp
    _two_port(matrix, RFI, HP_A, y_hp)
    _two_port(matrix, RFO, HP_B, y_hp)
    _two_port(matrix, RFI, LP_A, y_lp)
    _two_port(matrix, RFO, LP_B, y_lp)

    # high-pass arm
    _series(matrix, HP_A, HP_B, 1j * omega * mim_value(design.c_hp, nominal, corner, series=True))
    for node in (HP_A, HP_B):
        _shunt(matrix, node, inductor_admittance(design.l_hp, frequency))

    # low-pass arm
    _series(matrix, LP_A, LP_B, inductor_admittance(design.l_lp, frequency))
    for node in (LP_A, LP_B):
        _shunt(matrix, node, 1j * omega * mim_value(design.c_lp, nominal, corner))
        _shunt(matrix, node, inductor_admittance(design.l_ret, frequency))

    # wire loads
    for node in PORTS:
        _shunt(matrix, node, 1j * omega * WIRE_COMMON)
    for node in INNER:
        _shunt(matrix, node, 1j * omega * WIRE_INNER)

    inner = matrix[:, INNER][:, :, INNER]
    coupling = matrix[:, INNER][:, :, PORTS]
    return matrix[:, PORTS][:, :, PORTS] - matrix[:, PORTS][:, :, INNER] @ np.linalg.solve(inner, coupling)


def terminated(admittance, z_load=Z0, z_source=Z0):
    """Transfer 2 v2 / vs, input reflection against 50 ohm and S22, for a source and a load impedance."""
    z_load = np.broadcast_to(np.asarray(z_load, dtype=complex), admittance.shape[:-2])
    y11, y12, y21, y22 = admittance[..., 0, 0], admittance[..., 0, 1], admittance[..., 1, 0], admittance[..., 1, 1]
    y_load = 1 / z_load
    y_in = y11 - y12 * y21 / (y22 + y_load)
    transfer = -2 * y21 / ((y11 + 1 / z_source) * (y22 + y_load) - y12 * y21) / z_source
    gamma_in = (1 - Z0 * y_in) / (1 + Z0 * y_in)
    y_out = y22 - y12 * y21 / (y11 + 1 / Z0)
    gamma_out = (1 - Z0 * y_out) / (1 + Z0 * y_out)
    return transfer, gamma_in, gamma_out


def wrap(degrees):
    wrapped = np.mod(degrees + 180.0, 360.0) - 180.0
    return np.where(wrapped == -180.0, 180.0, wrapped)


def bit_figures(design, corner, nominal, step_deg, z_load=Z0):
    """Worst figures over the band at one corner."""
    t_hp, in_hp, out_hp = terminated(port_admittance(design, corner, nominal, True), z_load)
    t_lp, in_lp, out_lp = terminated(port_admittance(design, corner, nominal, False), z_load)
    error = wrap(-np.degrees(np.angle(t_lp / t_hp)) - step_deg)
    gain_hp, gain_lp = 20 * np.log10(np.abs(t_hp)), 20 * np.log10(np.abs(t_lp))
    index = centre_index(corner.frequency)
    reflection = np.max(np.abs(np.stack([in_hp, in_lp, out_hp, out_lp])), axis=0)
    return {
        "loss_hp_db": float(-gain_hp[index]),
        "loss_lp_db": float(-gain_lp[index]),
        "rl_db": float(20 * np.log10(np.max(reflection))),
        "imbalance_db": float(np.max(np.abs(gain_lp - gain_hp))),
        "phase_err_deg": float(np.max(np.abs(error))),
    }
