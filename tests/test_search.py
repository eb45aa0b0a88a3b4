import pytest

from hutch_pulse import search
from hutch_pulse.spice import SimulationError


def linear(code):
    return 80 + 3 * code


@pytest.mark.parametrize("target, pick", [(121.4, 14), (119.6, 13), (120.5, 13), (80.2, 0), (60, 0), (200, 31), (173.9, 31)])
def test_pick_is_the_nearest_code(target, pick):
    code, counts = search.successive_approximation(linear, target)
    assert code == pick
    assert len(counts) <= 6
    nearest = min(range(32), key=lambda c: (abs(linear(c) - target), c))
    assert code == nearest


def test_bits_are_tried_msb_first():
    tried = []

    def count(code):
        tried.append(code)
        return linear(code)

    search.successive_approximation(count, 121.4)
    assert tried == [16, 8, 12, 14, 13]


def test_target_count_and_ring_frequency():
    # K = 8: 4.0 GHz needs a 500 MHz ring, 125 MHz at div_out, 60 edges in 240 ns
    assert search.target_count(k=8) == pytest.approx(60.0)
    assert search.ring_frequency(60) == pytest.approx(500e6)
    assert search.target_count(k=16) == pytest.approx(30.0)


def test_target_without_k_fails():
    with pytest.raises(SimulationError, match="K"):
        search.target_count(k=0)
