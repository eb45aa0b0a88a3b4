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
    tables = {"tt": ((0, 12.0, 400.0), (10, 8.0, 500.0), (31, 6.0, 600.0))}
    assert search.k_at(0, tables=tables) == pytest.approx(12.0)
    assert search.k_at(5, tables=tables) == pytest.approx(10.0)
    assert search.k_at(20.5, tables=tables) == pytest.approx(7.0)
    assert search.k_at(31, tables=tables) == pytest.approx(6.0)
    # unordered tables give the same answer
    assert search.k_at(5, tables={"tt": tables["tt"][::-1]}) == pytest.approx(10.0)


CORNERS = {
    "ss": ((0, 9.0, 400.0), (31, 11.0, 480.0)),
    "tt": ((0, 8.0, 500.0), (31, 10.0, 580.0)),
    "ff": ((0, 7.0, 600.0), (31, 9.0, 680.0)),
}


def test_k_follows_the_ring_between_the_corners():
    # at code 0 the corners' rings are 400, 500 and 600 MHz
    assert search.k_at(0, 400e6, CORNERS) == pytest.approx(9.0)
    assert search.k_at(0, 450e6, CORNERS) == pytest.approx(8.5)
    assert search.k_at(0, 550e6, CORNERS) == pytest.approx(7.5)
    # held beyond the slowest and fastest corner
    assert search.k_at(0, 300e6, CORNERS) == pytest.approx(9.0)
    assert search.k_at(0, 700e6, CORNERS) == pytest.approx(7.0)
    # at code 15.5 each corner's curve is half way
    assert search.k_at(15.5, 540e6, CORNERS) == pytest.approx(9.0)
    # without a ring the typical curve stands
    assert search.k_at(15.5, tables=CORNERS) == pytest.approx(9.0)


def test_corners_whose_rings_meet_fail():
    tables = {"ss": ((0, 9.0, 500.0), (31, 11.0, 580.0)), "tt": CORNERS["tt"]}
    with pytest.raises(SimulationError, match="do not differ"):
        search.k_at(0, 500e6, tables)


def test_predicted_frequency():
    # K = 8 at code 10: a 500 MHz ring stands for 4.0 GHz
    assert search.predicted_frequency(60, 10, {"tt": ((0, 12.0, 400.0), (10, 8.0, 500.0))}) == pytest.approx(4.0e9)


def test_falling_frequency_is_searched_on_its_period():
    # f_c falls by 1 % a code from 4.4 GHz; 4.0 GHz lies between codes 9 and 10
    def frequency(code):
        return 4.4e9 * 0.99 ** code

    code, _ = search.successive_approximation(lambda c: 1 / frequency(c), 1 / 4.0e9)
    assert code == min(range(32), key=lambda c: abs(1 / frequency(c) - 1 / 4.0e9))
    assert abs(frequency(code) / 4.0e9 - 1) < 0.006


def test_direction_comes_from_the_calibrated_f_c():
    # falling: K falls faster than the ring rises; rising: both rise
    assert not search.fc_rises({"tt": ((0, 12.0, 380.0), (31, 6.0, 560.0))})
    assert search.fc_rises({"tt": ((0, 6.0, 380.0), (31, 9.0, 560.0))})
    assert search.fc_rises({"tt": ((31, 9.0, 560.0), (0, 6.0, 380.0))})
    assert search.fc_rises(CORNERS)


@pytest.mark.parametrize("tables", [{}, {"tt": ((0, 8.0, 500.0),)}, {"tt": ((0, 8.0), (31, 7.0))},
                                    {"tt": ((0, 8.0, 500.0), (31, 7.0, 0.0))},
                                    {"tt": ((0, 8.0, 500.0), (31, 10.0, 400.0))},
                                    {"tt": ((0, 8.0, 500.0), (31, 10.0, 600.0)),
                                     "ss": ((0, 8.0, 400.0), (31, 6.0, 450.0))}])
def test_tables_that_give_no_direction_fail(tables):
    with pytest.raises(SimulationError):
        search.fc_rises(tables)


def test_search_follows_a_rising_f_c(monkeypatch):
    # K rises from 7 to 9.9 and the ring by 4 counts a code: f_c rises
    tables = {"tt": ((0, 7.0, 375.0), (31, 9.9, 765.0))}
    monkeypatch.setattr(search, "count", lambda setup, code, temp, vdd: 45 + 2 * code)
    code, counts = search.search(None, tables)
    predicted = {c: search.predicted_frequency(n, c, tables) for c, n in counts.items()}
    assert len(counts) <= 6
    assert all(abs(predicted[code] - 4e9) <= abs(f - 4e9) for f in predicted.values())
    assert predicted[code] == pytest.approx(4e9, rel=0.03)


def test_search_follows_a_falling_f_c(monkeypatch):
    tables = {"tt": ((0, 11.4, 378.0), (31, 6.6, 562.0))}
    monkeypatch.setattr(search, "count", lambda setup, code, temp, vdd: 45 + code * 22 // 31)
    code, counts = search.search(None, tables)
    predicted = {c: search.predicted_frequency(n, c, tables) for c, n in counts.items()}
    assert all(abs(predicted[code] - 4e9) <= abs(f - 4e9) for f in predicted.values())
    assert predicted[code] == pytest.approx(4e9, rel=0.03)


def test_unset_k_fails():
    with pytest.raises(SimulationError, match="K"):
        search.k_at(3, tables={})
    with pytest.raises(SimulationError, match="K"):
        search.k_at(3, tables={"tt": ((0, 8.0, 500.0), (31, 0.0, 600.0))})
