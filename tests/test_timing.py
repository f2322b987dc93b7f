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
    # the first pixel row's own side is A: its sample switch rises at cycle 0, in the reset
    assert rises(timing.pwl(spans["smp_a"], "1.2")) == [pytest.approx(row)]
    # the sample instant: smp_a falls at the start of cycle 93, before row_en falls at 95
    assert falls(timing.pwl(spans["smp_a"], "1.2"))[-1] == pytest.approx(row + 93 * timing.PERIOD)
    # B keeps the reset state's level only, then stays open through the row
    assert falls(timing.pwl(spans["smp_b"], "1.2")) == [pytest.approx(timing.LEAD * timing.PERIOD)]
    assert rises(timing.pwl(spans["smp_b"], "1.2")) == []
    assert falls(timing.pwl(spans["row_en"], "1.2")) == [pytest.approx(row + 95 * timing.PERIOD)]


def test_blanking_resets_top_plates_with_code_zero():
    spans = timing.levels([("blank", 0), ("pixel", (1 << 28) - 1)])
    lead = timing.LEAD
    assert spans["dac_rst"] == [(0, lead), (lead, lead + 99)]
    assert all(spans[f"c{bit}"] == [(lead + 100, lead + 200)] for bit in range(28))


def test_reset_state_tracks_and_holds_plates_before_the_first_row():
    spans = timing.levels([("blank", 0)])
    for name in ("rst", "smp_a", "smp_b", "dac_rst"):
        assert (0, timing.LEAD) in spans[name]
    assert spans["row_en"] == [] and spans["buf_en"] == []
    # sel low (B) in the reset state and through blanking
    assert spans["sel"] == []
    # both sample switches open through the blanking row
    assert spans["smp_a"] == [(0, timing.LEAD)] and spans["smp_b"] == [(0, timing.LEAD)]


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


@pytest.mark.parametrize("rows, side", [
    # no earlier pixel row: A
    ([("blank", 0), ("pixel", 0)], "a"),
    # one earlier pixel row, with blanking between: B
    ([("blank", 0), ("pixel", 0), ("blank", 0), ("pixel", 0)], "b"),
    # two earlier pixel rows, with blanking and idle rows between: A again
    ([("blank", 0), ("pixel", 0), ("idle", 0), ("pixel", 0), ("blank", 0), ("blank", 0), ("pixel", 0)], "a"),
])
def test_a_pixel_row_takes_the_side_the_last_one_did_not(rows, side):
    assert timing.sides(rows)[-1] == side
    spans = timing.levels(rows)
    start = timing.starts(rows)[-2]
    other = "b" if side == "a" else "a"
    # own sample switch closed over cycles 0 to 92, the other open over the whole row
    assert (start, start + 93) in spans[f"smp_{side}"]
    assert not any(first < start + 100 and last > start for first, last in spans[f"smp_{other}"])


def test_sel_flips_to_the_own_side_at_cycle_84_and_holds_through_blanking():
    rows = [("blank", 0), ("pixel", 0), ("blank", 0), ("pixel", 0), ("idle", 0), ("pixel", 0)]
    starts = timing.starts(rows)
    first, second, third = starts[1], starts[3], starts[5]
    text = timing.pwl(timing.levels(rows)["sel"], "1.2")
    # A from cycle 84 of the first pixel row to cycle 84 of the second, through the blanking row
    assert rises(text) == [pytest.approx((first + 84) * timing.PERIOD), pytest.approx((third + 84) * timing.PERIOD)]
    assert falls(text) == [pytest.approx((second + 84) * timing.PERIOD)]
    # the last flip holds to the end of the run
    assert edges(text)[-1] == (pytest.approx((third + 84) * timing.PERIOD + timing.EDGE), "1.2")


def test_sel_never_moves_in_a_read_and_reads_the_held_side():
    rows = [("blank", 0), ("pixel", 0), ("pixel", 0), ("pixel", 0)]
    spans = timing.levels(rows)
    starts = timing.starts(rows)

    def high(name, cycle):
        return any(first <= cycle < last for first, last in spans[name])
    for row, side in zip(starts[1:4], "aba"):
        # late slot 95 to 97: sel on the row's own side, its switch open; early slots 0 to 80 of
        # the next row read the same side
        for cycle in [*range(row + 95, row + 98), *range(row + 100, row + 181)]:
            assert high("sel", cycle) == (side == "a")
            assert not high(f"smp_{side}", cycle)
