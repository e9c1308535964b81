# ============================================================================
# test_dc_paths.py  DC path to vss of every switch terminal, each word
# ============================================================================
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BITS = (("45", "rfin", "n1", "d45"), ("180", "n1", "n2", "d180"), ("90", "n2", "n3", "d90"))
INNER = ("hp_a", "hp_b", "lp_a", "lp_b")

# 1 uA into every switch terminal: through a shunt inductor a node rises by
# microvolts, while one left floating rises by volts or sits on a junction
PROBE_A = 1e-6
LIMIT_V = 1e-3


def terminals():
    nodes = ["rfin", "n1", "n2", "n3"]
    nodes += [f"xbit{step}.{inner}" for step, *_ in BITS for inner in INNER]
    return nodes


def deck(bit_decks):
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    lines = ["* DC paths of the switch terminals", f".lib {library} tt"]
    for cell in ("bit45_core", "bit180_core", "bit90_core", "gate_drv"):
        lines.append(f".include {ROOT / 'build' / 'netlist' / f'{cell}.spice'}")
    lines += [f".include {path}" for path in bit_decks]
    lines += [".param word = 0", "vdd vdd 0 1.8",
              "vd45 d45 0 {1.8*(word - 2*floor(word/2))}",
              "vd90 d90 0 {1.8*(floor(word/2) - 2*floor(word/4))}",
              "vd180 d180 0 {1.8*floor(word/4)}"]
    for step, first, second, word in BITS:
        lines.append(f"xdrv{step} {word} gh{step} gl{step} vdd 0 gate_drv")
        lines.append(f"xbit{step} {first} {second} gh{step} gl{step} 0 bit{step}")
    for index, node in enumerate(terminals()):
        lines.append(f"iprobe{index} 0 {node} dc {PROBE_A}")
    lines += [".control", "foreach state 0 1 2 3 4 5 6 7", "  alterparam word = $state", "  reset", "  op",
              "  echo word $state"]
    lines += [f"  print v({node})" for node in terminals()]
    lines += ["  destroy all", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(tmp_path, bit_decks):
    """{word: {node: volts}} from one op a word."""
    assert shutil.which("ngspice") and "PDK_ROOT" in os.environ, "the test needs ngspice and the kit"
    for cell in ("bit45_core", "gate_drv"):
        assert (ROOT / "build" / "netlist" / f"{cell}.spice").is_file(), "make netlist first"
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (tmp_path / "paths.sp").write_text(deck(bit_decks))
    done = subprocess.run(["ngspice", "-b", "paths.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    words, current = {}, None
    for line in done.stdout.splitlines():
        if found := re.match(r"^word (\d)\s*$", line):
            current = words.setdefault(int(found.group(1)), {})
        elif found := re.match(r"^v\(([\w.]+)\)\s*=\s*(\S+)", line):
            assert current is not None, line
            current[found.group(1).lower()] = float(found.group(2))
    assert sorted(words) == list(range(8)), done.stdout[-2000:]
    for word, levels in words.items():
        assert len(levels) == len(terminals()), f"word {word}: {sorted(levels)}"
    return words


def floating(words):
    return {(word, node) for word, levels in words.items() for node, volts in levels.items() if abs(volts) > LIMIT_V}


def test_every_switch_terminal_returns_to_vss(tmp_path):
    words = run(tmp_path, [ROOT / "spice" / f"bit{step}.spice" for step, *_ in BITS])
    assert not floating(words)
    assert max(abs(volts) for levels in words.values() for volts in levels.values()) > 1e-8


def test_a_missing_return_is_seen(tmp_path):
    copies = []
    for step, *_ in BITS:
        text = (ROOT / "spice" / f"bit{step}.spice").read_text()
        if step == "180":
            text, count = re.subn(r"^xlrt .*$", "* return removed", text, flags=re.MULTILINE)
            assert count == 1
        copy = tmp_path / f"bit{step}.spice"
        copy.write_text(text)
        copies.append(copy)
    shutil.copy(ROOT / "spice" / "ind_q10.spice", tmp_path / "ind_q10.spice")
    found = floating(run(tmp_path, copies))
    assert {node for _, node in found} == {"xbit180.lp_a", "xbit180.lp_b"}
    assert {word for word, _ in found} == {word for word in range(8) if (word >> 2) & 1 == 0}
