from pathlib import Path

import numpy as np
import pytest

from meas.spicedata import MeasurementError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_complex_columns_pair_up():
    data = read_wrdata(CASES / "ac_two_vectors.txt")
    assert list(data) == ["frequency", "v(b)", "i(v1)"]
    assert data["v(b)"][1] == pytest.approx(0.7169568 - 0.4504772j)
    assert np.iscomplexobj(data["i(v1)"])


@pytest.mark.parametrize("name, message", [("missing.txt", "no such file"), ("empty.txt", "no data"),
                                           ("garbled.txt", "fields"), ("nan.txt", "nan")])
def test_bad_files_fail(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(CASES / name)
