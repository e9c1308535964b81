# ============================================================================
# test_gate_netlist.py  routed netlist to SPICE against known answers
# ============================================================================
import os
from pathlib import Path

import pytest

from indigo_vane import gate_netlist
from indigo_vane.sdata import MeasurementError

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


SMALL = """\
.subckt wake_seq clk rst_n en ph2 ph1 ph0 bias_en amp_on d45 d180 d90 ready vdd vss
xclock_gate clk en vss vss vdd vdd n_gclk sky130_fd_sc_hd__dlclkp_1
xtie_1 vss vss vdd vdd n_net1 n_open_tie_1_lo sky130_fd_sc_hd__conb_1
xsync_0___dff_pn0_ n_gclk n_net1 rst_n vss vss vdd vdd n_sync_0 sky130_fd_sc_hd__dfrtp_1
xsync_1___dff_pn0_ n_gclk n_sync_0 rst_n vss vss vdd vdd bias_en sky130_fd_sc_hd__dfrtp_1
x_1_ ph2 ph1 vss vss vdd vdd n_net2 sky130_fd_sc_hd__nand2_1
x_2_ n_net2 vss vss vdd vdd d180 sky130_fd_sc_hd__inv_1
x_3_ ph0 vss vss vdd vdd d45 sky130_fd_sc_hd__inv_1
x_4_ ph1 vss vss vdd vdd d90 sky130_fd_sc_hd__inv_1
x_5_ bias_en vss vss vdd vdd amp_on sky130_fd_sc_hd__inv_1
x_6_ n_net2 vss vss vdd vdd ready sky130_fd_sc_hd__inv_1
.ends wake_seq
"""

# slips planted in the small netlist, one a case
SLIPS = {
    "garbled":      (" sky130_fd_sc_hd__inv_1 _3_ (.A(phase[0]),\n    .Y(d45));",
                     " sky130_fd_sc_hd__inv_1 _3_ (.A(phase[0] .Y(d45));"),
    "unknown_cell": (" sky130_fd_sc_hd__inv_1 _5_ (.A(bias_en),", " sky130_fd_sc_hd__inv_8 _5_ (.A(bias_en),"),
    "open_input":   ("    .B(phase[1]),\n", ""),
}


def with_slip(cases, folder, slip):
    text = (cases / "gate_small.v").read_text()
    old, new = SLIPS[slip]
    assert text.count(old) == 1
    path = folder / f"gate_{slip}.v"
    path.write_text(text.replace(old, new))
    return path


def test_small_netlist(cases):
    # pins in the library's order, supplies on the rails, phase bits in
    # place, the assigned net on its port and an open output on a node of its own
    assert gate_netlist.convert(cases / "gate_small.v", cases / "gate_cells.spice") == SMALL


def test_kit_pin_order():
    pins = gate_netlist.read_subckt_pins(KIT_CELLS)
    assert pins["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB",
                                                "VPB", "VPWR", "Q"]
    assert pins["sky130_fd_sc_hd__dlclkp_1"] == ["CLK", "GATE", "VGND", "VNB", "VPB",
                                                 "VPWR", "GCLK"]


def test_written_file_includes_library(tmp_path, cases):
    output = tmp_path / "wake_seq.spice"
    assert gate_netlist.main([str(cases / "gate_small.v"), str(cases / "gate_cells.spice"),
                              str(output)]) == 0
    text = output.read_text()
    assert f".include {(cases / 'gate_cells.spice').resolve()}" in text
    assert text.endswith(SMALL)


@pytest.mark.parametrize("slip", sorted(SLIPS))
def test_bad_netlist_fails(tmp_path, cases, slip):
    with pytest.raises(MeasurementError):
        gate_netlist.convert(with_slip(cases, tmp_path, slip), cases / "gate_cells.spice")


def test_absent_netlist_fails(cases):
    with pytest.raises(MeasurementError):
        gate_netlist.convert(cases / "absent.v", cases / "gate_cells.spice")


def test_missing_library_fails(cases):
    with pytest.raises(MeasurementError):
        gate_netlist.convert(cases / "gate_small.v", cases / "absent.spice")


def test_main_fails_and_writes_nothing(tmp_path, cases):
    output = tmp_path / "wake_seq.spice"
    assert gate_netlist.main([str(with_slip(cases, tmp_path, "garbled")), str(cases / "gate_cells.spice"),
                              str(output)]) == 1
    assert not output.exists()
