"""Bench strobes that stand in for the sequencer."""

import pytest

from lethe import timing


def edges(text):
    values = text.split()
    return [(float(values[i]), values[i + 1]) for i in range(0, len(values), 2)]


def rises(text):
    points = edges(text)
    return [time for (time, level), (_, after) in zip(points, points[1:]) if level == "0" and after != "0"]


def falls(text):
    points = edges(text)
    return [time for (time, level), (_, after) in zip(points, points[1:]) if level != "0" and after == "0"]


def test_pixel_row_edges_fall_on_their_cycles():
    spans = timing.levels([("blank", 0), ("pixel", 0)])
    row = (timing.LEAD + 100) * timing.PERIOD
    assert rises(timing.pwl(spans["row_en"], "1.2")) == [pytest.approx(row + 1 * timing.PERIOD)]
    assert rises(timing.pwl(spans["smp"], "1.2")) == [pytest.approx(row + 83 * timing.PERIOD)]
    # the sample instant: smp falls at the start of cycle 93, before row_en falls at 95
    assert falls(timing.pwl(spans["smp"], "1.2"))[-1] == pytest.approx(row + 93 * timing.PERIOD)
    assert falls(timing.pwl(spans["row_en"], "1.2")) == [pytest.approx(row + 95 * timing.PERIOD)]


def test_blanking_resets_top_plates_with_code_zero():
    spans = timing.levels([("blank", 0), ("pixel", (1 << 28) - 1)])
    lead = timing.LEAD
    assert spans["dac_rst"] == [(0, lead), (lead, lead + 99)]
    assert all(spans[f"c{bit}"] == [(lead + 100, lead + 200)] for bit in range(28))


def test_reset_state_tracks_and_holds_plates_before_the_first_row():
    spans = timing.levels([("blank", 0)])
    for name in ("rst", "smp", "dac_rst"):
        assert (0, timing.LEAD) in spans[name]
    assert spans["row_en"] == [] and spans["buf_en"] == []


def test_rst_falls_at_cycle_ten_and_holds_between_rows():
    spans = timing.levels([("blank", 0), ("pixel", 0)])
    text = edges(timing.pwl(spans["rst"], "1.2"))
    assert text[0] == (0.0, "1.2")
    falls = [time for (time, level), (_, before) in zip(text[1:], text) if level == "0" and before == "1.2"]
    assert falls[0] == pytest.approx((timing.LEAD + 110) * timing.PERIOD + timing.EDGE)


def test_code_word_places_arrays():
    assert timing.code_word(1, 0, 0, 0) == 1 << 7
    assert timing.code_word(0, 0, 0, 1) == 1 << 14
    assert timing.code_word(0, 0, 1, 0) == 1 << 21
    with pytest.raises(ValueError):
        timing.code_word(128, 0, 0, 0)
