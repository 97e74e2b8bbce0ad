import numpy as np
import pytest

import pllrun
import ten_cycles


def test_schedule_steps_the_reference_both_ways():
    edges = np.array(ten_cycles.schedule(100e-9))
    grid = 100e-9 + np.arange(len(edges)) * pllrun.REFERENCE_PERIOD
    shift = edges - grid
    assert len(edges) == ten_cycles.CYCLES + 2 * ten_cycles.STEP_CYCLES
    assert np.allclose(shift[:ten_cycles.CYCLES], 0)
    # A reference that comes earlier leaves the oscillator crossing later after the sampling instant.
    assert np.allclose(shift[ten_cycles.CYCLES:ten_cycles.CYCLES + ten_cycles.STEP_CYCLES], -ten_cycles.STEP)
    assert np.allclose(shift[ten_cycles.CYCLES + ten_cycles.STEP_CYCLES:], ten_cycles.STEP)


@pytest.mark.parametrize("rates", [(0.0, 2e-3, -3e-3), (1e-4, -2e-3, 3e-3)])
def test_filter_moves_reads_each_window(rates):
    first = 100e-9
    period = pllrun.REFERENCE_PERIOD
    time = np.arange(0, first + 21 * period, 1e-10)
    slope = np.select([time < first + 10 * period, time < first + 15 * period], rates[:2], rates[2]) / period
    values = 0.6 + np.cumsum(slope) * 1e-10
    columns = {"time": time, f"v(xpll.xlf.{pllrun.FILTER_NODE})": values}
    held, late, early = ten_cycles.filter_moves(columns, first)
    expected = np.array(rates) * ten_cycles.STEP_CYCLES
    assert [held, late, early] == pytest.approx(expected, abs=1e-4)
