import numpy as np
import pytest

from hutch_pulse import ring_start
from hutch_pulse.measure import MeasurementError
from hutch_pulse.ring_start import NoRing

VDD = 1.8
STEP = 5e-12


def record(start, half_period, edges, test_at=20e-9, length=200e-9):
    time = np.arange(0, length, STEP)
    test = np.where(time > test_at, VDD, 0.0)
    level = np.zeros_like(time)
    for k in range(edges):
        level = np.where(time > test_at + start + k * half_period, VDD * ((k + 1) % 2), level)
    return time, test, level


def test_steady_ring_gives_its_start():
    # ring at 500 MHz: div_out half period 4 ns
    time, test, div_out = record(12e-9, 4e-9, 20)
    start, ring = ring_start.start_time(time, test, div_out, VDD)
    assert start == pytest.approx(12e-9, abs=10e-12)
    assert ring == pytest.approx(500e6, rel=0.01)


def test_single_edge_fails():
    time, test, div_out = record(1e-9, 4e-9, 1)
    with pytest.raises(NoRing, match="follow"):
        ring_start.start_time(time, test, div_out, VDD)


def test_no_edge_fails():
    time, test, div_out = record(1e-9, 4e-9, 0)
    with pytest.raises(NoRing, match="never"):
        ring_start.start_time(time, test, div_out, VDD)


def test_stalling_ring_fails():
    time, test, _ = record(1e-9, 4e-9, 0)
    div_out = np.zeros_like(time)
    edges = [21e-9, 25e-9, 29e-9, 33e-9, 37e-9, 60e-9, 64e-9, 68e-9, 72e-9, 76e-9]
    for k, t in enumerate(edges):
        div_out = np.where(time > t, VDD * ((k + 1) % 2), div_out)
    with pytest.raises(NoRing, match="steady"):
        ring_start.start_time(time, test, div_out, VDD)


def test_start_is_the_edge_that_begins_the_steady_ring():
    # one lone edge 1 ns after test, then a steady 500 MHz ring from 30 ns after test
    time, test, _ = record(1e-9, 4e-9, 0)
    edges = [21e-9] + [50e-9 + k * 4e-9 for k in range(12)]
    div_out = np.zeros_like(time)
    for k, t in enumerate(edges):
        div_out = np.where(time > t, VDD * ((k + 1) % 2), div_out)
    start, ring = ring_start.start_time(time, test, div_out, VDD)
    assert start == pytest.approx(30e-9, abs=10e-12)
    assert ring == pytest.approx(500e6, rel=0.01)


@pytest.mark.parametrize("half_period", [1.0e-9, 12e-9])
def test_ring_outside_range_fails(half_period):
    time, test, div_out = record(1e-9, half_period, 12, length=400e-9)
    with pytest.raises(NoRing, match="outside"):
        ring_start.start_time(time, test, div_out, VDD)


def test_test_that_never_rises_fails():
    time, _, div_out = record(1e-9, 4e-9, 12)
    with pytest.raises(MeasurementError, match="test never"):
        ring_start.start_time(time, np.zeros_like(time), div_out, VDD)


def test_test_that_never_rises_is_no_ring_verdict():
    # an unusable record is an error of the bench, not a ring that failed to start
    time, _, div_out = record(1e-9, 4e-9, 12)
    with pytest.raises(MeasurementError) as raised:
        ring_start.start_time(time, np.zeros_like(time), div_out, VDD)
    assert not isinstance(raised.value, NoRing)


def write_record(path, time, test, div_out):
    rows = "\n".join(f"{t:.6e} {a:.4f} {b:.4f}" for t, a, b in zip(time, test, div_out))
    path.write_text("time v(test) v(div_out)\n" + rows + "\n")


def run_post(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = ring_start.main()
    return status, capsys.readouterr()


def test_post_prints_both_starts(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "ring_code00.txt", *record(12e-9, 4e-9, 20))
    write_record(tmp_path / "ring_code31.txt", *record(3e-9, 3e-9, 20))
    status, out = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    starts = [line for line in out.out.splitlines() if line.startswith("start_ns")]
    assert starts == ["start_ns = 12.000", "start_ns = 3.000"]


def test_post_prints_a_lower_bound_for_a_ring_that_never_starts(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "ring_code00.txt", *record(12e-9, 4e-9, 20))
    write_record(tmp_path / "ring_code31.txt", *record(1e-9, 4e-9, 1))
    status, out = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    # 200 ns record, test at 20 ns, eight half periods of the slowest ring at +15 %
    starts = [float(line.split("=")[1]) for line in out.out.splitlines() if line.startswith("start_ns")]
    assert starts[1] == pytest.approx(200 - 20 - 8 * 4 / (2 * 0.24) * 1.15, abs=0.02)
    assert "code 31" in out.err


def test_post_fails_on_a_missing_record(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "ring_code00.txt", *record(12e-9, 4e-9, 20))
    status, out = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "ring_code31.txt" in out.err


def test_post_fails_on_a_garbled_record(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "ring_code00.txt", *record(12e-9, 4e-9, 20))
    (tmp_path / "ring_code31.txt").write_text("time v(test) v(div_out)\n1e-9 0 x\n2e-9 0 0\n")
    status, out = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "unreadable" in out.err
