# ============================================================================
# conftest.py  shared helpers of the measurement tests
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"


def write_sparameters(path, frequency, s11, s21, s12, s22):
    rows = [" frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2"]
    for index, point in enumerate(frequency):
        values = [point]
        for vector in (s11, s21, s12, s22):
            values += [np.real(vector[index]), np.imag(vector[index])]
        rows.append(" " + " ".join(f"{value:.9e}" for value in values))
    Path(path).write_text("\n".join(rows) + "\n")


@pytest.fixture
def cases():
    return CASES
