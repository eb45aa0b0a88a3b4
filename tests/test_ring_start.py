import numpy as np
import pytest

from hutch_pulse import ring_start
from hutch_pulse.measure import MeasurementError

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
    with pytest.raises(MeasurementError, match="follow"):
        ring_start.start_time(time, test, div_out, VDD)


def test_no_edge_fails():
    time, test, div_out = record(1e-9, 4e-9, 0)
    with pytest.raises(MeasurementError, match="never"):
        ring_start.start_time(time, test, div_out, VDD)


def test_stalling_ring_fails():
    time, test, _ = record(1e-9, 4e-9, 0)
    div_out = np.zeros_like(time)
    edges = [21e-9, 25e-9, 29e-9, 33e-9, 37e-9, 60e-9, 64e-9, 68e-9, 72e-9, 76e-9]
    for k, t in enumerate(edges):
        div_out = np.where(time > t, VDD * ((k + 1) % 2), div_out)
    with pytest.raises(MeasurementError, match="steady"):
        ring_start.start_time(time, test, div_out, VDD)


@pytest.mark.parametrize("half_period", [1.0e-9, 12e-9])
def test_ring_outside_range_fails(half_period):
    time, test, div_out = record(1e-9, half_period, 12, length=400e-9)
    with pytest.raises(MeasurementError, match="outside"):
        ring_start.start_time(time, test, div_out, VDD)


def test_test_that_never_rises_fails():
    time, _, div_out = record(1e-9, 4e-9, 12)
    with pytest.raises(MeasurementError, match="test never"):
        ring_start.start_time(time, np.zeros_like(time), div_out, VDD)
