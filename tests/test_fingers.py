# ============================================================================
# test_fingers.py  merged fingers of an extracted core
# ============================================================================
import os
import re
import shutil
import subprocess

import pytest

from indigo_vane import fingers
from indigo_vane.sdata import MeasurementError


@pytest.fixture
def netlist(cases):
    return (cases / "fingers_core.spice").read_text()


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "nfet" in line:
            count = re.search(r"\bm=(\d+)", line)
            found[words[0]] = (tuple(words[1:5]), int(count.group(1)) if count else 1)
    return found


# ----------------------------------------------------------------------------
# Known merges
# ----------------------------------------------------------------------------
def test_fingers_merge_by_orientation_and_geometry(netlist):
    text, summary = fingers.merge(netlist)
    assert devices(text) == {
        "X0": (("rfi", "gh", "hp_a", "vss"), 3),
        "X1": (("hp_a", "gh", "rfi", "vss"), 3),
        "X6": (("hp_a", "gh", "rfi", "vss"), 1),
    }
    assert summary == {"small_core": (7, 3)}
    assert "mult=3 m=3" in text and "ad=1.55 pd=10.62 as=0.825 ps=5.33 w=5 l=0.15\n" in text


def test_other_lines_pass_unchanged(netlist):
    text, _ = fingers.merge(netlist)
    for line in ("X3 hp_a vss sky130_fd_pr__cap_mim_m3_1 l=9.28 w=9.28", "C0 rfi vss 4e-15", "C1 hp_a gh 3e-15",
                 ".subckt small_core rfi hp_a gh vss"):
        assert line in text.splitlines()


def test_each_subcircuit_on_its_own(netlist):
    second = netlist.replace("small_core", "other_core")
    text, summary = fingers.merge(netlist + second)
    assert summary == {"small_core": (7, 3), "other_core": (7, 3)}
    assert text.count("mult=3 m=3") == 4


# ----------------------------------------------------------------------------
# Schematic names
# ----------------------------------------------------------------------------
@pytest.fixture
def schematic(cases):
    return (cases / "fingers_schematic.spice").read_text()


def names(text):
    return {name: nets for name, (nets, _) in devices(text).items()}


def test_parts_take_the_schematic_name(netlist, schematic):
    merged, _ = fingers.merge(netlist)
    text, named = fingers.name_devices(merged, fingers.schematic_devices(schematic))
    assert named == ["XM1"]
    assert names(text) == {
        "XM1":   ("rfi", "gh", "hp_a", "vss"),
        "XM1_2": ("hp_a", "gh", "rfi", "vss"),
        "XM1_3": ("hp_a", "gh", "rfi", "vss"),
    }
    assert "XM1_3 hp_a gh rfi vss sky130_fd_pr__nfet_01v8 ad=1.55" in text


def test_schematic_drain_picks_the_named_part(netlist, schematic):
    merged, _ = fingers.merge(netlist)
    reversed_drain = schematic.replace("XM1 rfi gh hp_a vss", "XM1 hp_a gh rfi vss")
    text, _ = fingers.name_devices(merged, fingers.schematic_devices(reversed_drain))
    assert names(text) == {
        "XM1":   ("hp_a", "gh", "rfi", "vss"),
        "XM1_2": ("hp_a", "gh", "rfi", "vss"),
        "XM1_3": ("rfi", "gh", "hp_a", "vss"),
    }
    assert "XM1 hp_a gh rfi vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15 mult=3" in text


@pytest.mark.parametrize("change", [
    ("XC1 hp_a", "XM2 rfi gh hp_a vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1\nXC1 hp_a"),
    ("L=0.15 W=35", "L=0.3 W=35"),
    ("W=35 nf=7", "W=70 nf=7"),
])
def test_unmatched_or_shared_class_keeps_magic_names(netlist, schematic, change):
    merged, _ = fingers.merge(netlist)
    text, named = fingers.name_devices(merged, fingers.schematic_devices(schematic.replace(*change)))
    assert named == []
    assert set(names(text)) == {"X0", "X1", "X6"}


@pytest.mark.parametrize("change", [
    (" W=35", ""),
    ("L=0.15", "L=short"),
    ("sky130_fd_pr__nfet_01v8 L=0.15", "sky130_fd_pr__res_high_po L=0.15"),
])
def test_garbled_schematic_fails(schematic, change):
    with pytest.raises(MeasurementError):
        fingers.schematic_devices(schematic.replace(*change))


def test_main_names_from_schematic(cases, tmp_path):
    destination = tmp_path / "small_core.spice"
    arguments = [str(cases / "fingers_core.spice"), str(destination), str(cases / "fingers_schematic.spice")]
    assert fingers.main(arguments) == 0
    assert "\nXM1 rfi gh hp_a vss" in destination.read_text()
    assert fingers.main(arguments[:2] + [str(tmp_path / "none.spice")]) == 1


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("change", [
    ("w=5 l=0.15\nX2", "w=5 l=0.15 m=2\nX2"),
    ("X0 rfi gh hp_a vss", "X0 rfi gh hp_a"),
    (".ends", ""),
    (".subckt small_core rfi hp_a gh vss\n", ""),
])
def test_garbled_netlist_fails(netlist, change):
    with pytest.raises(MeasurementError):
        fingers.merge(netlist.replace(*change, 1))


def test_missing_netlist_fails(tmp_path):
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_main_writes_merged_netlist(cases, tmp_path):
    destination = tmp_path / "reduced" / "small_core.spice"
    assert fingers.main([str(cases / "fingers_core.spice"), str(destination)]) == 0
    assert destination.read_text().startswith("* written by indigo_vane.fingers")


# ----------------------------------------------------------------------------
# ngspice applies the count
# ----------------------------------------------------------------------------
# A merged device must carry the current of all its fingers, so a count that
# ngspice dropped would read a third here.
def test_merged_switch_carries_every_finger(netlist, tmp_path):
    assert shutil.which("ngspice") and "PDK_ROOT" in os.environ, "the test needs ngspice and the kit"
    merged, _ = fingers.merge(netlist)
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = [f".lib {library} tt"]
    for name, text in (("fingered", netlist), ("merged", merged)):
        deck.append(text.replace("small_core", f"{name}_core"))
        deck += [f"v{name} a_{name} 0 0.1", f"x{name} a_{name} 0 gate 0 {name}_core"]
    deck += ["vgate gate 0 1.8", ".control", "op", "print -i(vfingered)", "print -i(vmerged)", ".endc", ".end"]
    (tmp_path / "merge.sp").write_text("* merged fingers against the fingered switch\n" + "\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "merge.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                         env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    currents = dict(re.findall(r"^-i\((v\w+)\)\s*=\s*(\S+)", run.stdout, re.MULTILINE))
    assert run.returncode == 0 and set(currents) == {"vfingered", "vmerged"}, run.stdout[-2000:]
    fingered, merged = float(currents["vfingered"]), float(currents["vmerged"])
    assert fingered > 1e-3
    assert merged == pytest.approx(fingered, rel=1e-6)
