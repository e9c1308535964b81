# ============================================================================
# test_inductor.py  ind_q10 against its fit and the nodal model
# ============================================================================
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from indigo_vane import bits_network
from indigo_vane.bits_network import INDUCTOR_MAX_H, inductor_admittance, resonance

ROOT = Path(__file__).resolve().parent.parent
VALUES_NH = (1.52, 5.78, 9.91)

# the kit's spirals, ac between a and b with ct open and sub at ground
KIT_RESONANCE_GHZ = {1.52: 16.47, 5.78: 6.51, 9.91: 3.53}

DECK = """* ind_q10 at three values
.include {model}
{instances}
.control
ac lin 4001 10e6 20e9
wrdata impedance.txt {vectors}
.endc
.end
"""


@pytest.fixture(scope="module")
def impedances(tmp_path_factory):
    """(frequency, {value: impedance}) of ind_q10 from ngspice, fed by 1 A at one end, the other at ground."""
    assert shutil.which("ngspice"), "the test needs ngspice"
    folder = tmp_path_factory.mktemp("inductor")
    instances = "\n".join(f"x{index} n{index} 0 ind_q10 l={value}n\ni{index} 0 n{index} dc 0 ac 1"
                          for index, value in enumerate(VALUES_NH))
    vectors = " ".join(f"v(n{index})" for index in range(len(VALUES_NH)))
    (folder / "inductor.sp").write_text(DECK.format(model=ROOT / "spice" / "ind_q10.spice", instances=instances,
                                                    vectors=vectors))
    run = subprocess.run(["ngspice", "-b", "inductor.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    data = np.loadtxt(folder / "impedance.txt")
    frequency = data[:, 0]
    return frequency, {value: data[:, 1 + 3 * index] + 1j * data[:, 2 + 3 * index]
                       for index, value in enumerate(VALUES_NH)}


def crossing(frequency, impedance):
    """First frequency where the reactance turns capacitive, interpolated."""
    index = np.nonzero((impedance.imag[:-1] > 0) & (impedance.imag[1:] <= 0))[0]
    assert len(index), "no self-resonance in the sweep"
    first = index[0]
    x0, x1 = impedance.imag[first], impedance.imag[first + 1]
    return frequency[first] + (frequency[first + 1] - frequency[first]) * x0 / (x0 - x1)


@pytest.mark.parametrize("value", VALUES_NH)
def test_q_of_ten_at_band_centre(impedances, value):
    frequency, impedance = impedances
    index = np.argmin(np.abs(frequency - 2.4e9))
    assert abs(frequency[index] - 2.4e9) < 3e6
    z = impedance[value][index]
    assert z.imag / z.real == pytest.approx(10.0, abs=0.05)


@pytest.mark.parametrize("value", VALUES_NH)
def test_resonance_follows_the_fit(impedances, value):
    frequency, impedance = impedances
    fitted = 1 / (2 * math.pi * math.sqrt(value * 1e-9 * (25.15e-15 + 17.11e-15 * value)))
    assert crossing(frequency, impedance[value]) == pytest.approx(fitted, rel=0.01)
    assert resonance(value * 1e-9) == pytest.approx(fitted, rel=1e-9)


@pytest.mark.parametrize("value", VALUES_NH)
def test_fit_near_the_kit_spirals(value):
    assert resonance(value * 1e-9) / 1e9 == pytest.approx(KIT_RESONANCE_GHZ[value], rel=0.11)


@pytest.mark.parametrize("value", VALUES_NH)
def test_nodal_model_matches_the_deck(impedances, value):
    frequency, impedance = impedances
    band = (frequency > 1e9) & (frequency < 3.0e9)
    model = 1 / inductor_admittance(value * 1e-9, frequency[band])
    assert np.allclose(model, impedance[value][band], rtol=2e-3)


def test_self_capacitance_factor_moves_resonance():
    value = 5e-9
    assert resonance(value, 1.1) == pytest.approx(resonance(value) / math.sqrt(1.1))
    low = inductor_admittance(value, np.array([4e9]), self_cap=0.9)
    high = inductor_admittance(value, np.array([4e9]), self_cap=1.1)
    assert abs(1 / high) > abs(1 / low)


def test_largest_inductor_clear_of_the_band():
    assert resonance(INDUCTOR_MAX_H, 1.1) > 5e9
    assert resonance(2 * INDUCTOR_MAX_H) < 5e9
    assert bits_network.self_capacitance(INDUCTOR_MAX_H) == pytest.approx(136.4e-15, rel=1e-3)


def test_part_resonant_below_the_band_fails():
    assert resonance(15.0e-9) > 2.4e9 > resonance(15.6e-9)
    with pytest.raises(ValueError):
        inductor_admittance(15.6e-9, np.array([2.4e9]))
