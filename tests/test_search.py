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


def test_ring_frequency():
    # 500 MHz ring, 125 MHz at div_out, both edges: 60 in 240 ns
    assert search.ring_frequency(60) == pytest.approx(500e6)
    assert search.ring_frequency(30) == pytest.approx(250e6)


def test_k_between_and_beyond_the_calibrated_codes():
    table = ((0, 12.0), (10, 8.0), (31, 6.0))
    assert search.k_at(0, table) == pytest.approx(12.0)
    assert search.k_at(5, table) == pytest.approx(10.0)
    assert search.k_at(20.5, table) == pytest.approx(7.0)
    assert search.k_at(31, table) == pytest.approx(6.0)
    # unordered tables give the same answer
    assert search.k_at(5, table[::-1]) == pytest.approx(10.0)


def test_predicted_frequency():
    # K = 8 at code 10: a 500 MHz ring stands for 4.0 GHz
    assert search.predicted_frequency(60, 10, ((0, 12.0), (10, 8.0))) == pytest.approx(4.0e9)


def test_falling_frequency_is_searched_on_its_period():
    # f_c falls by 1 % a code from 4.4 GHz; 4.0 GHz lies between codes 9 and 10
    def frequency(code):
        return 4.4e9 * 0.99 ** code

    code, _ = search.successive_approximation(lambda c: 1 / frequency(c), 1 / 4.0e9)
    assert code == min(range(32), key=lambda c: abs(1 / frequency(c) - 1 / 4.0e9))
    assert abs(frequency(code) / 4.0e9 - 1) < 0.006


def test_direction_comes_from_the_calibrated_f_c():
    # falling: K falls faster than the ring rises; rising: both rise
    assert not search.fc_rises(((0, 12.0, 380.0), (31, 6.0, 560.0)))
    assert search.fc_rises(((0, 6.0, 380.0), (31, 9.0, 560.0)))
    assert search.fc_rises(((31, 9.0, 560.0), (0, 6.0, 380.0)))


@pytest.mark.parametrize("table", [(), ((0, 8.0, 500.0),), ((0, 8.0), (31, 7.0)), ((0, 8.0, 500.0), (31, 7.0, 0.0)),
                                   ((0, 8.0, 500.0), (31, 10.0, 400.0))])
def test_a_table_that_gives_no_direction_fails(table):
    with pytest.raises(SimulationError):
        search.fc_rises(table)


def test_search_follows_a_rising_f_c(monkeypatch):
    # K rises from 7 to 9.9 and the ring by 4 counts a code: f_c rises
    table = ((0, 7.0, 375.0), (31, 9.9, 765.0))
    monkeypatch.setattr(search, "count", lambda setup, code, temp, vdd: 45 + 2 * code)
    code, counts = search.search(None, table)
    predicted = {c: search.predicted_frequency(n, c, table) for c, n in counts.items()}
    assert len(counts) <= 6
    assert all(abs(predicted[code] - 4e9) <= abs(f - 4e9) for f in predicted.values())
    assert predicted[code] == pytest.approx(4e9, rel=0.03)


def test_search_follows_a_falling_f_c(monkeypatch):
    table = ((0, 11.4, 378.0), (31, 6.6, 562.0))
    monkeypatch.setattr(search, "count", lambda setup, code, temp, vdd: 45 + code * 22 // 31)
    code, counts = search.search(None, table)
    predicted = {c: search.predicted_frequency(n, c, table) for c, n in counts.items()}
    assert all(abs(predicted[code] - 4e9) <= abs(f - 4e9) for f in predicted.values())
    assert predicted[code] == pytest.approx(4e9, rel=0.03)


def test_unset_k_fails():
    with pytest.raises(SimulationError, match="K"):
        search.k_at(3, ())
    with pytest.raises(SimulationError, match="K"):
        search.k_at(3, ((0, 8.0), (31, 0.0)))
