# ============================================================================
# test_parasitics.py  wiring fit of a drawn core against known values
# ============================================================================
import pytest

from indigo_vane import fingers, parasitics
from indigo_vane.sdata import MeasurementError


@pytest.fixture
def netlist(cases):
    return (cases / "centre" / "core_small.spice").read_text()


def test_known_wiring(netlist):
    drawn = parasitics.fit(netlist, "small_core")
    assert drawn.cds_per_finger == pytest.approx(1.0e-15)
    assert drawn.port == pytest.approx(4.0e-15)
    assert drawn.hp_node == pytest.approx(15.0e-15 - 3.5328e-15, rel=1e-4)
    assert drawn.lp_node == pytest.approx(3.0e-15, rel=1e-3)
    assert drawn.hp_series == pytest.approx(2.0e-15, rel=1e-3)


def test_merged_fingers_count_as_fingers(netlist):
    merged, _ = fingers.merge(netlist.replace("X1 hp_a ghp1 rfi", "X1 rfi ghp1 hp_a"))
    assert "m=2" in merged
    assert parasitics.fit(merged, "small_core").cds_per_finger == pytest.approx(1.0e-15)


def test_missing_wiring_capacitor_fails(netlist):
    with pytest.raises(MeasurementError):
        parasitics.fit(netlist.replace("Cw2 rfi lp_a 2e-15\n", ""), "small_core")


def test_garbled_line_fails(netlist):
    with pytest.raises(MeasurementError):
        parasitics.fit(netlist.replace("Cw9 rfi vss 4e-15", "Cw9 rfi vss four"), "small_core")


def test_missing_cell_fails(netlist):
    with pytest.raises(MeasurementError):
        parasitics.fit(netlist, "other_core")


def test_main_reports_failure(tmp_path):
    assert parasitics.main([str(tmp_path / "none.spice"), "small_core"]) == 1
