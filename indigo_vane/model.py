# ============================================================================
# model.py  cascade model of the bits and gain stage
# ============================================================================
import csv
import itertools
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from skrf.network import a2s, s2a

from .phase import state_figures
from .sdata import MeasurementError, read_sparameters, worst_of

Z0 = 50.0
POINTS = 21
BAND_HZ = (2.3e9, 2.5e9)
STATES = 8

# bits in the macro's order, and the bit of the phase word that sets each
CHOSEN = (45, 180, 90)
NO_FLIPS = (False, False, False)
WORD_BIT = {45: 0, 90: 1, 180: 2}

# switch modes, named by the sign of the DC level that enters a bit, and the
# port of a bit alone that it enters by
MODES = ("pos", "neg")
FEEDS = ("in", "out")

# ports of each block in the blocks deck
BIT_PORTS = {45: (1, 2), 180: (3, 4), 90: (5, 6)}
STAGE_PORTS = (7, 8)
STAGE_FILE = "stage.txt"

RANKING_FILE = "ranking.csv"
RANKING_HEADER = ("rank", "order", "flips", "rms_phase_err_deg", "amp_var_db", "chosen")

# RMS errors closer than this are ranked by amplitude variation
RMS_RESOLUTION_DEG = 1e-3


@dataclass
class Blocks:
    """S-parameters of every bit alone and of the gain stage alone.

    bits[step, feed, mode] holds the reference and the set state, shape (2, points, 2, 2), of a bit
    whose DC level enters by its input (feed "in") or its output ("out"). stage has shape
    (points, 2, 2).
    """
    frequency: np.ndarray
    bits: dict
    stage: np.ndarray


@dataclass(frozen=True)
class Arrangement:
    order: tuple
    flips: tuple

    @property
    def order_label(self):
        return "-".join(str(step) for step in self.order)

    @property
    def flips_label(self):
        return "".join("f" if flip else "-" for flip in self.flips)


CHOSEN_ARRANGEMENT = Arrangement(CHOSEN, NO_FLIPS)


# ----------------------------------------------------------------------------
# Two-ports
# ----------------------------------------------------------------------------
def flipped(s):
    """The two-port turned round, so its ports swap."""
    return np.asarray(s)[..., ::-1, ::-1]


def cascade(networks):
    """S-parameters of two-ports in a chain, input first: the product of their ABCD matrices."""
    chain = s2a(np.asarray(networks[0]), Z0)
    for network in networks[1:]:
        chain = chain @ s2a(np.asarray(network), Z0)
    return a2s(chain, Z0)


# ----------------------------------------------------------------------------
# Eight states of one arrangement
# ----------------------------------------------------------------------------
def chain_states(blocks, arrangement, modes):
    """S-parameters of the eight states, shape (8, points, 2, 2); modes maps each step to a mode.

    The DC level flows from the source to the load, so a flipped bit takes the data of the bit fed
    at its output.
    """
    states = []
    for state in range(STATES):
        networks = []
        for step, flip in zip(arrangement.order, arrangement.flips):
            feed = FEEDS[1] if flip else FEEDS[0]
            network = blocks.bits[step, feed, modes[step]][(state >> WORD_BIT[step]) & 1]
            networks.append(flipped(network) if flip else network)
        networks.append(blocks.stage)
        states.append(cascade(networks))
    return np.array(states)


def figures(states):
    return state_figures(states[:, :, 1, 0], states[:, :, 0, 0], states[:, :, 1, 1])


def sign_figures(blocks, sign, arrangement=CHOSEN_ARRANGEMENT):
    """Figures with every switch in the mode of one sign, as the source's DC level sets them."""
    return figures(chain_states(blocks, arrangement, {step: sign for step in CHOSEN}))


def mode_pairings():
    """Every combination of the three bits' modes."""
    return [dict(zip(CHOSEN, combination)) for combination in itertools.product(MODES, repeat=len(CHOSEN))]


def modes_worst(blocks, arrangement=CHOSEN_ARRANGEMENT):
    """Worst of each figure over every combination of modes."""
    return worst_of((figures(chain_states(blocks, arrangement, modes)) for modes in mode_pairings()),
                    least=("s21_min_db",))


# ----------------------------------------------------------------------------
# Ranking of orders and flips
# ----------------------------------------------------------------------------
def arrangements():
    """Six orders with each bit either way round."""
    for order in itertools.permutations(CHOSEN):
        for flips in itertools.product((False, True), repeat=len(CHOSEN)):
            yield Arrangement(order, flips)


def rank(results, chosen=CHOSEN_ARRANGEMENT):
    """Rows of the ranking, best first, from (arrangement, figures) pairs in any order.

    Arrangements are ranked by RMS phase error and then by amplitude variation, and the labels
    settle exact ties so that the ranking never depends on the order of the input.
    """
    def key(item):
        arrangement, values = item
        return (round(values["rms_phase_err_deg"] / RMS_RESOLUTION_DEG), values["amp_var_db"],
                arrangement.order_label, arrangement.flips_label)

    results = list(results)
    if not any(arrangement == chosen for arrangement, _ in results):
        raise MeasurementError("the chosen arrangement is not among those ranked")
    rows = []
    for place, (arrangement, values) in enumerate(sorted(results, key=key), start=1):
        rows.append({
            "rank": place,
            "order": arrangement.order_label,
            "flips": arrangement.flips_label,
            "rms_phase_err_deg": values["rms_phase_err_deg"],
            "amp_var_db": values["amp_var_db"],
            "chosen": int(arrangement == chosen),
        })
    return rows


def rank_all(blocks):
    """Ranking of all 48 arrangements, each by its worst combination of modes."""
    return rank((arrangement, modes_worst(blocks, arrangement)) for arrangement in arrangements())


def chosen_rank(rows):
    return next(row["rank"] for row in rows if row["chosen"])


def write_ranking(path, rows):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(RANKING_HEADER)
        for row in rows:
            writer.writerow([row["rank"], row["order"], row["flips"], f"{row['rms_phase_err_deg']:.4f}",
                             f"{row['amp_var_db']:.4f}", row["chosen"]])


def format_ranking(rows):
    lines = [f"{'rank':>4}  {'order':<9}  {'flips':<5}  {'rms (deg)':>9}  {'amp var (dB)':>12}"]
    for row in rows:
        mark = "  chosen" if row["chosen"] else ""
        lines.append(f"{row['rank']:>4}  {row['order']:<9}  {row['flips']:<5}  {row['rms_phase_err_deg']:>9.3f}"
                     f"  {row['amp_var_db']:>12.3f}{mark}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def bit_file(step, state, feed, mode):
    return f"bit{step}_state{state}_{feed}_{mode}.txt"


def read_block(path, ports, frequency):
    points, matrix = read_sparameters(path, ports)
    if len(points) != POINTS or not np.isclose(points[0], BAND_HZ[0]) or not np.isclose(points[-1], BAND_HZ[1]):
        raise MeasurementError(f"{path}: expected {POINTS} points from 2.3 to 2.5 GHz")
    if frequency is not None and not np.allclose(points, frequency):
        raise MeasurementError(f"{path}: other frequencies than the first block")
    if np.any(np.abs(matrix[:, 1, 0]) == 0):
        raise MeasurementError(f"{path}: S21 is zero")
    return points, matrix


def read_blocks(folder, bit_ports=BIT_PORTS, stage_ports=STAGE_PORTS):
    """Every bit in both states, fed at either port in both modes, and the gain stage, on one grid."""
    folder = Path(folder)
    frequency, bits = None, {}
    for step, feed, mode in itertools.product(CHOSEN, FEEDS, MODES):
        pair = []
        for state in (0, 1):
            frequency, matrix = read_block(folder / bit_file(step, state, feed, mode), bit_ports[step], frequency)
            pair.append(matrix)
        bits[step, feed, mode] = np.array(pair)
    _, stage = read_block(folder / STAGE_FILE, stage_ports, frequency)
    return Blocks(frequency, bits, stage)
