import math

import pytest

from hodmix.model import FitError, match_resistance


def write(tmp_path, text):
    path = tmp_path / "fixture_rf.spice"
    path.write_text(text)
    return str(path)


def test_resistance_follows_lm(tmp_path):
    low = match_resistance(write(tmp_path, ".param lm=3.3n rm={2*3.14159265*2.44e9*lm/10}\n"))
    high = match_resistance(write(tmp_path, ".param lm=8.2n rm={2*3.14159265*2.44e9*lm/10}\n"))
    assert low == pytest.approx(2 * math.pi * 2.44e9 * 3.3e-9 / 10)
    assert high / low == pytest.approx(8.2 / 3.3)


def test_resistance_in_henry(tmp_path):
    assert match_resistance(write(tmp_path, ".param lm=8.2e-9\n")) == pytest.approx(12.5714, rel=1e-4)


@pytest.mark.parametrize("text", ["", "* no parameter here\n", ".param lm=many\n"])
def test_missing_or_garbled_lm_fails(tmp_path, text):
    with pytest.raises(FitError):
        match_resistance(write(tmp_path, text))
