import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import thermometer


def ideal_codes(delta, step, offset, bits=16):
    points = offset + step * np.arange(bits)
    return (np.asarray(delta)[:, None] > points[None, :]).astype(int)


def test_known_line():
    delta = np.arange(-6, 55, 0.25)
    codes = ideal_codes(delta, 3.0, -1.1)
    points = thermometer.transition_points(delta, codes)
    assert points[0] == pytest.approx(-1.1, abs=0.13)
    assert points[15] == pytest.approx(43.9, abs=0.13)
    step, dnl, inl, offset = thermometer.linearity(points)
    assert step == pytest.approx(3.0, abs=0.02)
    assert offset == pytest.approx(-1.1, abs=0.15)
    assert np.max(np.abs(dnl)) < 0.1
    assert np.max(np.abs(inl)) < 0.1


def test_known_dnl_and_inl():
    points = 3.0 * np.arange(1, 17)
    points[8:] += 1.5
    step, dnl, inl, offset = thermometer.linearity(points)
    assert step == pytest.approx(3.1)
    assert offset == pytest.approx(3.0)
    assert dnl[7] == pytest.approx(4.5 / 3.1 - 1)
    assert thermometer.worst(dnl) == pytest.approx(4.5 / 3.1 - 1)
    assert inl[7] == pytest.approx((24.0 - 3.0) / 3.1 - 7)


def test_sample_order_does_not_matter():
    delta = np.arange(-6, 55, 1.0)
    codes = ideal_codes(delta, 2.2, 0.4)
    reverse = thermometer.transition_points(delta[::-1], codes[::-1])
    assert np.allclose(reverse, thermometer.transition_points(delta, codes))


def test_worst_keeps_sign_in_both_orders():
    assert thermometer.worst([0.2, -0.7, 0.5]) == -0.7
    assert thermometer.worst([-0.5, 0.7, 0.2]) == 0.7


def test_swapped_lines_fail():
    delta = np.arange(-6, 55, 1.0)
    codes = ideal_codes(delta, 3.0, 0.0)
    with pytest.raises(ValueError):
        thermometer.transition_points(delta, codes[:, ::-1])


def test_sign_error_fails():
    delta = np.arange(-6, 55, 1.0)
    codes = ideal_codes(delta, 3.0, 0.0)
    with pytest.raises(ValueError):
        thermometer.transition_points(-delta, codes)


def test_bubble_fails():
    delta = np.arange(-6, 55, 1.0)
    codes = ideal_codes(delta, 3.0, 0.0)
    codes[30, 4] = 0
    with pytest.raises(ValueError):
        thermometer.transition_points(delta, codes)


def test_bit_without_step_fails():
    delta = np.arange(-6, 20, 1.0)
    codes = ideal_codes(delta, 3.0, 0.0)
    with pytest.raises(ValueError):
        thermometer.transition_points(delta, codes)


@pytest.mark.parametrize("codes", [
    [[0, 0], [1, 2]],
    [[0, 0], [1, np.nan]],
    [[0, 0, 0]],
])
def test_garbled_codes_fail(codes):
    with pytest.raises(ValueError):
        thermometer.transition_points([0.0, 1.0], codes)


def test_garbled_points_fail():
    with pytest.raises(ValueError):
        thermometer.linearity([1.0, 4.0])
    with pytest.raises(ValueError):
        thermometer.linearity([1.0, np.nan, 7.0])
    with pytest.raises(ValueError):
        thermometer.worst([])
