"""Arm: bars that join each cell to the one above"""

import pytest

from ditlay.primitives import arm


def _check(bars, left, right):
    widths = [end - start for start, end in bars]
    gaps = [second[0] - first[1] for first, second in zip(bars, bars[1:])]
    print(f"span {left} to {right}: {len(bars)} bars, widths {widths}, gaps {gaps}", flush=True)
    assert bars[0][0] == pytest.approx(left, abs=0.01)
    assert bars[-1][1] == pytest.approx(right, abs=0.01)
    assert max(widths) <= arm.JOIN_WIDTH + 0.01
    assert all(gap == pytest.approx(arm.JOIN_SPACE, abs=0.011) for gap in gaps)
    assert all(round(edge, 2) == edge for bar in bars for edge in bar)


def test_span_of_one_bar_width_is_one_bar():
    bars = arm.join_bars(0.0, arm.JOIN_WIDTH)
    _check(bars, 0.0, arm.JOIN_WIDTH)
    assert len(bars) == 1


def test_span_just_past_one_bar_width_is_two_bars():
    bars = arm.join_bars(0.0, arm.JOIN_WIDTH + 0.01)
    _check(bars, 0.0, arm.JOIN_WIDTH + 0.01)
    assert len(bars) == 2


@pytest.mark.parametrize("left, right", [(1.43, 1.93), (-0.25, 80.17), (3.0, 59.33)])
def test_bars_cover_a_span(left, right):
    _check(arm.join_bars(left, right), left, right)
