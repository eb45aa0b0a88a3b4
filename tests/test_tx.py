import numpy as np
import pytest

from hutch_pulse import decks, measure, trim, tx

STEP = 1e-12


def record(levels, fc=4e9, supply=-7.5e-3, falling=None):
    """Differential output with one negative-first monocycle per symbol."""
    sigma = 1 / (2 * np.pi * fc)
    starts = decks.symbol_starts(len(levels))
    time = np.arange(0, starts[-1] + decks.CLOCK_PERIOD + 10 * STEP, STEP)
    output = np.zeros_like(time)
    for k, (start, level) in enumerate(zip(starts, levels)):
        x = (time - start - 0.8e-9) / sigma
        # x exp(-x^2/2) peaks at 1/sqrt(e), so scale for a peak-to-peak of level
        output += level * np.sqrt(np.e) / 2 * x * np.exp(-x ** 2 / 2)
        if falling:
            x = (time - start - 5.8e-9) / sigma
            output += falling[k] * np.sqrt(np.e) / 2 * x * np.exp(-x ** 2 / 2)
    return time, output, np.full_like(time, supply)


def test_clean_record_gives_its_figures():
    time, output, supply = record([0.12, 0.06, 0.12, 0.06])
    figures = tx.analyse(time, output, supply, [1, 0, 1, 0], 1.8)
    assert figures["symbol_errors"] == 0
    assert figures["amp_high_mv"] == pytest.approx(120, rel=0.01)
    assert figures["amp_ratio"] == pytest.approx(2.0, rel=0.01)
    assert figures["fc_ghz"] == pytest.approx(4.0, rel=0.01)
    assert figures["power_mw"] == pytest.approx(13.5, rel=1e-3)


def test_worst_high_burst_is_reported():
    time, output, supply = record([0.10, 0.06, 0.13, 0.06])
    assert tx.analyse(time, output, supply, [1, 0, 1, 0], 1.8)["amp_high_mv"] == pytest.approx(100, rel=0.01)
    time, output, supply = record([0.13, 0.06, 0.10, 0.06])
    assert tx.analyse(time, output, supply, [1, 0, 1, 0], 1.8)["amp_high_mv"] == pytest.approx(100, rel=0.01)


def test_swapped_data_and_inverted_output_are_errors():
    time, output, supply = record([0.06, 0.12, 0.06, 0.12])
    assert tx.analyse(time, output, supply, [1, 0, 1, 0], 1.8)["symbol_errors"] == 4
    time, output, supply = record([0.12, 0.06, 0.12, 0.06])
    assert tx.analyse(time, -output, supply, [1, 0, 1, 0], 1.8)["symbol_errors"] == 4


def test_burst_on_the_falling_edge_is_an_error():
    time, output, supply = record([0.12, 0.06, 0.12, 0.06], falling=[0, 0, 0.05, 0])
    assert tx.analyse(time, output, supply, [1, 0, 1, 0], 1.8)["symbol_errors"] == 1


def test_short_record_fails():
    time, output, supply = record([0.12, 0.06])
    with pytest.raises(measure.MeasurementError):
        tx.analyse(time, output, supply, [1, 0, 1, 0], 1.8)


@pytest.mark.parametrize("argv", [["--corner", "nokit", "--n", "1"], ["--corner", "tt", "--n", "9"],
                                  ["--corner", "tt", "--n", "0"], ["--n", "1"]])
def test_bad_arguments_stop_tx(argv, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert tx.main(argv) == 1
    assert "tx:" in capsys.readouterr().err


def test_unknown_corner_stops_trim(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim.main(["--corner", "nokit"]) == 1
    assert "unknown corner" in capsys.readouterr().err
