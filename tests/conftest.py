# ============================================================================
# conftest.py  shared helpers of the measurement tests
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"


def write_sparameters(path, frequency, s11, s21, s12, s22, ports=(1, 2)):
    first, second = ports
    names = [f"s_{first}_{first}", f"s_{second}_{first}", f"s_{first}_{second}", f"s_{second}_{second}"]
    rows = [" frequency " + " ".join(f"{name} {name}" for name in names)]
    for index, point in enumerate(frequency):
        values = [point]
        for vector in (s11, s21, s12, s22):
            values += [np.real(vector[index]), np.imag(vector[index])]
        rows.append(" " + " ".join(f"{value:.9e}" for value in values))
    Path(path).write_text("\n".join(rows) + "\n")


@pytest.fixture
def cases():
    return CASES
