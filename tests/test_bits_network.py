# ============================================================================
# test_bits_network.py  nodal bit model and optimiser pieces
# ============================================================================
import math

import numpy as np
import pytest

from indigo_vane import bits_network, optimize_bits
from indigo_vane.bits_switch import SwitchCorner

FREQUENCY = np.linspace(2.3e9, 2.5e9, 21)
OMEGA = 2 * math.pi * 2.4e9


def ideal_corner(on_siemens_per_um=1e3, square=0.0):
    """Switches that are nearly shorts and opens, a stiff driver, the kit's nominal MIM."""
    on = np.zeros((len(FREQUENCY), 3, 3), dtype=complex)
    on[:, :2, :2] = on_siemens_per_um * np.array([[1, -1], [-1, 1]])
    on[:, 2, 2] = 1e-9
    off = np.zeros_like(on)
    off[:, 2, 2] = 1e-9
    off[:, 0, 0] = off[:, 1, 1] = 1e-12
    squares = {kind: np.zeros_like(on) for kind in [("on", "f"), ("on", "r"), ("off", "f"), ("off", "r")]}
    if square:
        for kind in squares:
            squares[kind][:, 0, 0] = square
    return SwitchCorner(
        frequency=FREQUENCY,
        linear={("on", "f"): on, ("on", "r"): on, ("off", "f"): off, ("off", "r"): off},
        square=squares,
        driver=(np.broadcast_to(np.eye(2), (21, 2, 2)).astype(complex),) * 2,
        gate_cap_per_um=1.5e-15,
        mim_area_cap=2e-15,
        mim_dw_um=0.0,
        res_slope=995.0,
        res_offset=963.0,
    )


@pytest.fixture
def lossless(monkeypatch):
    monkeypatch.setattr(bits_network, "Q_INDUCTOR", 1e12)
    monkeypatch.setattr(bits_network, "SELF_CAP_F", 0.0)
    monkeypatch.setattr(bits_network, "SELF_CAP_PER_H", 0.0)
    monkeypatch.setattr(bits_network, "WIRE_COMMON", 0.0)
    monkeypatch.setattr(bits_network, "WIRE_INNER", 0.0)


# ----------------------------------------------------------------------------
# Element equations
# ----------------------------------------------------------------------------
def test_textbook_90():
    design = bits_network.textbook(90.0, 20e-9)
    assert design.c_hp == pytest.approx(1.8757e-12, rel=1e-3)
    assert 2 * design.l_lp + design.l_lp ** 2 / 20e-9 == pytest.approx(2.3446e-9, rel=1e-3)
    assert design.l_lp == pytest.approx(1.1390e-9, rel=1e-3)
    assert design.l_hp == pytest.approx(8.0049e-9, rel=1e-3)
    shunt = math.tan(math.radians(22.5)) / 50 / OMEGA
    assert design.c_lp == pytest.approx(shunt + 1 / (OMEGA ** 2 * (design.l_lp + 40e-9)), rel=1e-6)


@pytest.mark.parametrize("step", [45.0, 90.0, 180.0])
def test_ideal_bit_gives_its_step(lossless, step):
    corner = ideal_corner()
    design = bits_network.textbook(step, 40e-9)
    t_hp, in_hp, _ = bits_network.terminated(bits_network.port_admittance(design, corner, corner, True))
    t_lp, in_lp, _ = bits_network.terminated(bits_network.port_admittance(design, corner, corner, False))
    centre = 10
    lag = -math.degrees(np.angle(t_lp[0, centre] / t_hp[0, centre]))
    assert lag % 360 == pytest.approx(step, abs=0.05)
    assert np.angle(t_lp[0, centre]) < 0 < np.angle(t_hp[0, centre])
    assert abs(in_hp[0, centre]) < 1e-3 and abs(in_lp[0, centre]) < 1e-3
    mean, _ = bits_network.bit_figures(design, corner, corner, step)
    assert mean["loss_hp_db"] == pytest.approx(0.0, abs=1e-3)


def test_series_resistor_transfer():
    admittance = np.array([[1, -1], [-1, 1]]) / 100.0
    transfer, gamma_in, _ = bits_network.terminated(admittance)
    assert transfer == pytest.approx(0.5)
    assert gamma_in == pytest.approx(0.5)


# ----------------------------------------------------------------------------
# Switch mode spread
# ----------------------------------------------------------------------------
def shifted_corner(modes, cap_per_um=0.2e-15):
    corner = ideal_corner()
    for mode in modes:
        corner.linear[("on", mode)] = corner.linear[("on", mode)].copy()
        corner.linear[("on", mode)][:, 0, 0] += 1j * OMEGA * cap_per_um
    return corner


@pytest.mark.parametrize("mode", ["f", "r"])
def test_worst_pairing_covers_a_shifted_mode(lossless, mode):
    design = bits_network.textbook(90.0, 40e-9)
    plain = ideal_corner()
    mean_plain, worst_plain = bits_network.bit_figures(design, plain, plain, 90.0)
    mean, worst = bits_network.bit_figures(design, shifted_corner(mode), plain, 90.0)
    every_switch_shifted, _ = bits_network.bit_figures(design, shifted_corner("fr"), plain, 90.0)
    half_shifted, _ = bits_network.bit_figures(design, shifted_corner("fr", 0.1e-15), plain, 90.0)
    assert worst_plain["phase_err_deg"] == pytest.approx(mean_plain["phase_err_deg"], abs=1e-9)
    assert mean["phase_err_deg"] == pytest.approx(half_shifted["phase_err_deg"], abs=1e-9)
    assert worst["phase_err_deg"] >= every_switch_shifted["phase_err_deg"] - 1e-12
    assert worst["phase_err_deg"] > mean_plain["phase_err_deg"] + 0.002


# ----------------------------------------------------------------------------
# Layout rounding and the optimiser's budgets
# ----------------------------------------------------------------------------
def test_series_mim_takes_an_even_count():
    corner = ideal_corner()
    assert bits_network.mim_layout(1.0e-12, corner).count == 1
    assert bits_network.mim_layout(1.0e-12, corner, series=True).count == 2
    layout = bits_network.mim_layout(4.0e-12, corner, series=True)
    assert layout.count == 4
    assert corner.mim_cap(layout.side_um, layout.count) == pytest.approx(4.0e-12)


def test_gate_resistor_meets_fifty_times():
    corner = ideal_corner()
    for width in (60.0, 150.0, 400.0):
        _, resistance, reactance = optimize_bits.gate_resistor(width, corner)
        assert resistance / reactance == pytest.approx(optimize_bits.GATE_RATIO, rel=0.01)
        assert resistance / reactance >= 50.0


@pytest.mark.parametrize("hot, cold", [(1.5, 0.2), (0.2, 1.5)])
def test_penalty_follows_the_worst_corner(hot, cold):
    bit = optimize_bits.BITS[45]
    good = {"phase_err_deg": 0.2, "imbalance_db": 0.0, "rl_db": -30.0, "loss_hp_db": 0.5, "loss_lp_db": 0.5}
    figures = {"tt": good, "ss_hot": dict(good, phase_err_deg=hot), "ff_cold": dict(good, phase_err_deg=cold)}
    assert optimize_bits.penalties(bit, figures, 1.0, (0.0, 0.0)) == pytest.approx(0.25)


# ----------------------------------------------------------------------------
# Characterisation runs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("code, stdout, passes", [
    (0, "row model_agreement, met on the schematic: 0.08 deg (at most 1.5) at tt\n", True),
    (1, "row model_rms_modes, missed on the schematic: 9.9 deg (at most 5) at tt\n", True),
    (1, "row model_rms_modes, not measured: 1 of 1 runs gave no value\n", False),
    (1, "row model_agreement, met on the schematic: 0.08 deg\nrow model_rms_modes, not measured: crash\n", False),
    (1, "", False),
])
def test_a_missed_row_keeps_its_data(monkeypatch, tmp_path, code, stdout, passes):
    import subprocess

    def run(command, **_):
        return subprocess.CompletedProcess(command, code, stdout, "")

    monkeypatch.setattr(optimize_bits.subprocess, "run", run)
    if passes:
        assert optimize_bits.simulate("order", "tt", tmp_path) == tmp_path / "order" / "tt" / "spec" / "order" / "tt"
    else:
        with pytest.raises(optimize_bits.MeasurementError):
            optimize_bits.simulate("order", "tt", tmp_path)
