import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import plot_histogram


def test_cases_give_rate_and_phase(tmp_path):
    path = tmp_path / "cases.txt"
    path.write_text("3.2e-01 7.8e-01 2e-11 2.5e-10 0 6e-11 3e-11 0 0 1\n2e-01 0 2e-11 2.5e-10 0 6e-11 3e-11 0 0 1\n")
    assert plot_histogram.read_cases(str(path)) == [(0.32, 0.78), (0.2, 0.0)]


@pytest.mark.parametrize("text", ["", "3.2e-01 7.8e-01 2e-11\n"])
def test_garbled_or_empty_cases_refused(tmp_path, text):
    path = tmp_path / "cases.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        plot_histogram.read_cases(str(path))
