import pytest

from hutch_pulse import core_step, search


def test_deck_sets_the_code_bits():
    deck = core_step.deck("* header", "* netlist", 21, 1.8)
    # 21 = 10101b
    for bit, level in enumerate([1, 0, 1, 0, 1]):
        assert f"vcode{bit} code{bit}_src 0 {level * 1.8:g}\n" in deck
    assert "xcore ck_line test code4 code3 code2 code1 code0 iref" in deck
    assert deck.count("\ncb") == 9


@pytest.mark.parametrize("table, slope", [({"tt": ((0, 7.0, 375.0), (31, 9.9, 765.0))}, 12.5),
                                           ({"tt": ((0, 11.4, 378.0), (31, 6.6, 562.0))}, 6.0)])
def test_step_picks_the_nearest_code_and_takes_the_larger_step(monkeypatch, table, slope):
    def ring(setup, code, vdd):
        return 375.0 + slope * code

    monkeypatch.setattr(search, "K_TABLES", table)
    monkeypatch.setattr(core_step, "ring_mhz", ring)
    pick, target, frequencies, worst = core_step.step(None, 1.8)
    predicted = {c: search.k_at(c, f * 1e6) * f * 1e6 for c, f in frequencies.items()}
    assert all(abs(predicted[pick] - 4e9) <= abs(p - 4e9) for p in predicted.values())
    assert target == pytest.approx(4e3 / search.k_at(pick, frequencies[pick] * 1e6))
    neighbours = [c for c in (pick - 1, pick + 1) if 0 <= c < 32]
    assert set(neighbours) <= set(frequencies)
    assert worst == pytest.approx(max(abs(ring(None, c, 1.8) / ring(None, pick, 1.8) - 1) * 100 for c in neighbours))


def test_a_ring_that_never_runs_fails(monkeypatch, tmp_path):
    class Setup:
        header = "* header"
        netlist = "* netlist"
        folder = tmp_path

    monkeypatch.setattr(core_step, "run", lambda deck, folder, name: "ring stopped\n")
    with pytest.raises(core_step.SimulationError, match="did not run"):
        core_step.ring_mhz(Setup(), 3, 1.8)
