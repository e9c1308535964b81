# ============================================================================
# bits_network.py  nodal model of a switched-filter bit
# ============================================================================
import math
from dataclasses import dataclass, replace

import numpy as np

from .bits_switch import CENTRE_HZ, FINGER_WIDTH_UM, centre_index

Z0              = 50.0
MIM_MAX_SIDE_UM = 30.0
WIDTH_STEP_UM   = 10.0
Q_INDUCTOR      = 10.0

# self-capacitance of an inductor, fitted to the kit's spirals as in ind_q10
SELF_CAP_F       = 25.15e-15
SELF_CAP_PER_H   = 17.11e-15 / 1e-9

# largest inductor: self-resonant above 5 GHz with its capacitance 10 percent high
INDUCTOR_MAX_H   = 6.5e-9

# node order of the core and its driver, then the low-pass arm's centre tap
RFI, RFO, HP_A, HP_B, LP_A, LP_B, GH, GL, LP_M = range(9)
PORTS = [RFI, RFO]
INNER = [HP_A, HP_B, LP_A, LP_B, GH, GL, LP_M]
ARMS  = [HP_A, HP_B, LP_A, LP_B]

# switch model modes (hp in, hp out, lp in, lp out): the mean of both, then the
# four pairings of the port DC signs, which set the input switches of both arms by
# the input's sign and the output switches by the output's
MEAN_MODES = [(None,) * 4]
PAIRING_MODES = [(first, second, first, second) for first in "fr" for second in "fr"]

# estimated wire loads of a core not yet drawn, F
WIRE_COMMON = 10e-15
WIRE_INNER  = 5e-15

# Magic's sky130A extraction counts metal4 over metal3 across every MIM top
# plate (fF per um2 and per um of the side less 0.4 um), although capm at the
# top plate's potential lies between them
MIM_COUNT_AREA_FF = 0.08403
MIM_COUNT_EDGE_FF = 0.1816
MIM_COUNT_DW_UM   = 0.4

# metal3 bottom plate to substrate (fF per um2 and per um of edge); the plate
# overhangs capm by 0.93 and 0.2 um a side
PLATE_AREA_FF = 0.0124
PLATE_EDGE_FF = 0.041
PLATE_OVER_UM = (1.86, 0.4)


@dataclass(frozen=True)
class BitDesign:
    """Element values of one bit: widths in um, C in F, L in H.

    l_lp is each half of the low-pass series inductor and l_ret the one return at its centre tap.
    """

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


@dataclass(frozen=True)
class Drawn:
    """Wiring of a drawn core, fitted from its extraction: F, F per finger.

    The high-pass arm's series MIMs face alternate ways, so each of its nodes carries half their
    bottom plates; the low-pass shunt MIMs have theirs on vss. mim_count adds Magic's metal4 count
    across each top plate, which the device model already holds.
    """

    cds_per_finger: float
    port: float
    hp_node: float
    lp_node: float
    hp_series: float
    mim_count: bool = True


def mim_count_cap(side_um):
    """Magic's extra top-to-bottom capacitance of one square MIM, F."""
    edge = np.asarray(side_um) - MIM_COUNT_DW_UM
    return (MIM_COUNT_AREA_FF * edge ** 2 + MIM_COUNT_EDGE_FF * edge) * 1e-15


def plate_cap(side_um):
    """Bottom plate of one square MIM to the substrate, F."""
    x, y = (np.asarray(side_um) + over for over in PLATE_OVER_UM)
    return (PLATE_AREA_FF * x * y + PLATE_EDGE_FF * 2 * (x + y)) * 1e-15


def textbook(step_deg, l_ret, width_um=150.0, z0=Z0, frequency=CENTRE_HZ):
    """PI high-pass and low-pass arms from the ideal element equations, the return inductor tuned out.

    The low-pass series inductor is split in two halves with the return at the tap. That T of
    inductors is a PI of a series inductor 2 l_lp + l_lp^2 / l_ret and a shunt l_lp + 2 l_ret at
    each end, which the end capacitors tune out.
    """
    omega = 2 * math.pi * frequency
    series = z0 * math.sin(math.radians(step_deg) / 2)
    shunt = math.tan(math.radians(step_deg) / 4) / z0
    l_series = series / omega
    l_half = l_ret * (math.sqrt(1 + l_series / l_ret) - 1)
    c_lp = shunt / omega + 1 / (omega ** 2 * (l_half + 2 * l_ret))
    return BitDesign(width_um, width_um, 1 / (omega * series), 1 / (omega * shunt), l_half, c_lp, l_ret)


def self_capacitance(inductance):
    return SELF_CAP_F + SELF_CAP_PER_H * inductance


def inductor_admittance(inductance, frequency, tolerance=1.0, self_cap=1.0):
    """ind_q10: the nominal part's resistance for Q of 10 at 2.4 GHz, with its self-capacitance."""
    omega = 2 * np.pi * frequency
    capacitance = self_capacitance(inductance)
    b = 2 * np.pi * CENTRE_HZ * capacitance
    x = 2 * np.pi * CENTRE_HZ * inductance
    if np.any(np.asarray(b * x) >= 1):
        raise ValueError(f"an inductor of {np.max(inductance) * 1e9:.2f} nH resonates below 2.4 GHz")
    reactance = x * (1 - b * x)
    resistance = 2 * reactance / (Q_INDUCTOR + np.sqrt(Q_INDUCTOR ** 2 + 4 * b * reactance))
    return 1 / (resistance + 1j * omega * inductance * tolerance) + 1j * omega * capacitance * self_cap


def resonance(inductance, self_cap=1.0):
    """Self-resonant frequency of a part, Hz."""
    return 1 / (2 * np.pi * np.sqrt(inductance * self_capacitance(inductance) * self_cap))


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


def _multi_port(matrix, nodes, block):
    index = np.array(nodes)
    matrix[..., index[:, None], index[None, :]] += block


def port_admittance(design, corner, nominal, high_pass, modes=MEAN_MODES, drawn=None, tolerance=(1.0, 1.0, 1.0),
                    self_cap=1.0):
    """2x2 admittance at rfi, rfo with one arm on, per set of modes and frequency of the corner.

    Each set of modes gives the model mode of the switches (hp in, hp out, lp in, lp out): f where
    the common node is taken as drain, r where the inner node is, None for the mean of both.
    drawn gives the wiring of a drawn core in place of the estimated loads, and tolerance the
    factors of the high-pass shunt pair, the low-pass series inductor and the return pair.
    """
    tol_hp, tol_lp, tol_ret = tolerance
    frequency = corner.frequency
    omega = 2 * np.pi * frequency
    matrix = np.zeros((len(modes), len(frequency), 9, 9), dtype=complex)

    # switches with their gate resistors, and the driver
    switches = ((design.w_hp, high_pass, (RFI, HP_A, GH)), (design.w_hp, high_pass, (RFO, HP_B, GH)),
                (design.w_lp, not high_pass, (RFI, LP_A, GL)), (design.w_lp, not high_pass, (RFO, LP_B, GL)))
    for index, (width, on, nodes) in enumerate(switches):
        blocks = {mode: corner.switch(width, on, mode) for mode in {each[index] for each in modes}}
        _multi_port(matrix, nodes, np.stack([blocks[each[index]] for each in modes]))
    _multi_port(matrix, (GH, GL), corner.driver[0 if high_pass else 1])

    # high-pass arm
    _series(matrix, HP_A, HP_B, 1j * omega * mim_value(design.c_hp, nominal, corner, series=True))
    for node in (HP_A, HP_B):
        _shunt(matrix, node, inductor_admittance(design.l_hp, frequency, tol_hp, self_cap))

    # low-pass arm: series halves, the return at their tap
    for node in (LP_A, LP_B):
        _series(matrix, node, LP_M, inductor_admittance(design.l_lp, frequency, tol_lp, self_cap))
        _shunt(matrix, node, 1j * omega * mim_value(design.c_lp, nominal, corner))
    _shunt(matrix, LP_M, inductor_admittance(design.l_ret, frequency, tol_ret, self_cap))

    if drawn is None:
        for node in PORTS:
            _shunt(matrix, node, 1j * omega * WIRE_COMMON)
        for node in ARMS:
            _shunt(matrix, node, 1j * omega * WIRE_INNER)
    else:
        _drawn_wiring(matrix, design, nominal, drawn, omega)

    inner = matrix[..., INNER, :][..., INNER]
    coupling = matrix[..., INNER, :][..., PORTS]
    return matrix[..., PORTS, :][..., PORTS] - matrix[..., PORTS, :][..., INNER] @ np.linalg.solve(inner, coupling)


def _drawn_wiring(matrix, design, nominal, drawn, omega):
    hp = mim_layout(design.c_hp, nominal, series=True)
    lp = mim_layout(design.c_lp, nominal)
    for common, node, width in ((RFI, HP_A, design.w_hp), (RFO, HP_B, design.w_hp),
                                (RFI, LP_A, design.w_lp), (RFO, LP_B, design.w_lp)):
        _series(matrix, common, node, 1j * omega * drawn.cds_per_finger * fingers(width))
    for node in PORTS:
        _shunt(matrix, node, 1j * omega * drawn.port)
    for node in (HP_A, HP_B):
        _shunt(matrix, node, 1j * omega * (drawn.hp_node + hp.count / 2 * plate_cap(hp.side_um)))
    for node in (LP_A, LP_B):
        _shunt(matrix, node, 1j * omega * (drawn.lp_node + drawn.mim_count * mim_count_cap(lp.side_um)))
    series = drawn.hp_series + drawn.mim_count * hp.count * mim_count_cap(hp.side_um)
    _series(matrix, HP_A, HP_B, 1j * omega * series)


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


def bit_figures(design, corner, nominal, step_deg, z_load=Z0, drawn=None):
    """Figures over the band at one corner: with the mean switch, and the worst pairing of switch modes.

    Both states of a pairing share its modes, as both see the same DC levels at the ports.
    """
    modes = MEAN_MODES + PAIRING_MODES
    t_hp, in_hp, out_hp = terminated(port_admittance(design, corner, nominal, True, modes, drawn), z_load)
    t_lp, in_lp, out_lp = terminated(port_admittance(design, corner, nominal, False, modes, drawn), z_load)

    lead = np.unwrap(np.degrees(np.angle(t_hp)), period=360.0, axis=-1)
    lag = np.unwrap(-np.degrees(np.angle(t_lp)), period=360.0, axis=-1)
    error = np.abs(wrap(lead + lag - step_deg))
    gain_hp, gain_lp = 20 * np.log10(np.abs(t_hp)), 20 * np.log10(np.abs(t_lp))
    reflection = np.max(np.abs(np.stack([in_hp, in_lp, out_hp, out_lp])), axis=(0, 2))
    index = centre_index(corner.frequency)

    figures = [{
        "loss_hp_db": float(-gain_hp[each, index]),
        "loss_lp_db": float(-gain_lp[each, index]),
        "rl_db": float(20 * np.log10(reflection[each])),
        "imbalance_db": float(np.max(np.abs(gain_lp[each] - gain_hp[each]))),
        "phase_err_deg": float(np.max(error[each])),
    } for each in range(len(modes))]
    worst = {name: max(pairing[name] for pairing in figures[1:]) for name in figures[0]}
    return figures[0], worst
