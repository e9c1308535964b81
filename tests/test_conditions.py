# ============================================================================
# test_conditions.py  supply and temperature checks of the make targets
# ============================================================================
import shutil
import subprocess
from pathlib import Path

import pytest

from indigo_vane.conditions import ConditionError, check

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("vdd, temp", [("0", ""), ("-1", ""), ("", "-400"), ("abc", ""), ("", "nan"), ("", "-273.2")])
def test_conditions_that_cannot_be_simulated(vdd, temp):
    with pytest.raises(ConditionError):
        check(vdd, temp)


@pytest.mark.parametrize("vdd, temp, count", [("1.8", "27", 0), ("1.62", "-40", 0), ("1.98", "105", 0),
                                              ("3.3", "", 1), ("1.61", "", 1), ("", "125", 1), ("", "-273.15", 1),
                                              ("0.5", "150", 2), ("", "", 0)])
def test_warnings_outside_the_datasheet(vdd, temp, count):
    assert len(check(vdd, temp)) == count


def make(*arguments):
    assert shutil.which("make"), "the test needs make"
    return subprocess.run(["make", "-n", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("arguments, message", [(("states", "CORNER=ss", "TEMP=-400"), "below absolute zero"),
                                                (("bits", "CORNER=ff", "VDD=-1"), "must be above 0 V"),
                                                (("wakeup", "VDD=0"), "must be above 0 V")])
def test_make_refuses_before_any_run(arguments, message):
    done = make(*arguments)
    assert done.returncode != 0
    assert message in done.stderr
    assert "signoff sim" not in done.stdout


def test_make_warns_and_runs():
    done = make("bits", "CORNER=ff", "VDD=3.3")
    assert done.returncode == 0
    assert "outside the datasheet's 1.62 to 1.98 V" in done.stderr
    assert "signoff sim signoff/indigo_vane.toml bits --corner ff_cold --at vdd=3.3" in done.stdout
