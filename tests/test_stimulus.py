"""Bench schedules: timing of clock, codes and sampling instants."""

import pytest

from snowfield import stimulus

PERIOD = stimulus.PERIOD


def test_clock_rises_mid_cycle_and_falls_at_its_end():
    schedule = stimulus.codes_schedule()
    assert schedule.rise(3) == pytest.approx(3.5 * PERIOD)
    assert schedule.end(3) == pytest.approx(4 * PERIOD)
    points = schedule.clock_points()
    assert points[1] == (pytest.approx(0.5 * PERIOD), 0)
    assert points[2] == (pytest.approx(0.5 * PERIOD + stimulus.EDGE), 1)


def test_output_is_read_at_the_end_of_the_hold_after_its_transfer():
    schedule = stimulus.codes_schedule()
    # presented in cycle 10, encoded at cycle 10's P2, converted in cycle 11, held in cycle 12
    assert schedule.held_after(10) == pytest.approx(12.5 * PERIOD - stimulus.GRID)
    assert schedule.transfer_end(10) == pytest.approx(12 * PERIOD - stimulus.GRID)
    assert schedule.plates_of(10) == pytest.approx(11.5 * PERIOD - stimulus.GRID)


def test_codes_bench_holds_each_code():
    schedule = stimulus.codes_schedule()
    last = stimulus.code_level_cycles(schedule)
    assert len(last) == 16
    assert [schedule.states[cycle]["code"] for cycle in last] == list(range(16))
    assert last[1] - last[0] == 8
    assert last[15] - last[14] == 16
    assert all(schedule.states[cycle - 7]["code"] == code for code, cycle in enumerate(last))
    assert schedule.held_after(last[15]) < schedule.stop


def test_code_changes_just_after_the_clock_falls():
    schedule = stimulus.codes_schedule()
    points = schedule.pin_points(lambda state: int(state["code"] > 0))
    change = points[1][0]
    cycle = round(change / PERIOD)
    assert change == pytest.approx(cycle * PERIOD + stimulus.CODE_DELAY)
    assert schedule.states[cycle]["code"] == 1


def test_settle_stretches_only_the_converting_transfer():
    schedule = stimulus.settle_schedule()
    stretched = [cycle for cycle, long in schedule.steps if long]
    assert sorted(schedule.stretch) == [cycle + 1 for cycle in stretched]
    for cycle, long in schedule.steps:
        length = schedule.transfer_end(cycle) - schedule.rise(cycle + 1)
        expected = PERIOD / 2 - stimulus.GRID + (stimulus.SETTLE_STRETCH if long else 0.0)
        assert length == pytest.approx(expected)
    # the same history precedes the normal and the stretched step
    codes = [state["code"] for state in schedule.states]
    for (normal, _), (long, _) in zip(schedule.steps[:2], schedule.steps[2:]):
        hold = stimulus.SETTLE_HOLD
        assert codes[normal - hold:normal + 1] == codes[long - hold:long + 1]


def test_testmode_holds_off_and_the_first_element_longest():
    schedule = stimulus.testmode_schedule()
    off, elements = stimulus.testmode_cycles(schedule)
    assert elements[0] - off == 16
    assert elements[1] - elements[0] == 4
    assert [schedule.states[cycle]["test_sel"] for cycle in elements] == list(range(15))
    assert all(state["test_one"] == 1 for state in schedule.states)


def test_startup_releases_reset_four_cycles_after_the_ramp():
    schedule = stimulus.startup_schedule()
    ramp_end = schedule.marks["ramp_end"]
    assert ramp_end == pytest.approx(stimulus.STARTUP_RAMP_CYCLES * PERIOD)
    assert schedule.reset_release() == pytest.approx(ramp_end + 4.25 * PERIOD)


def test_deck_carries_every_pin_and_the_run_length():
    text = stimulus.stream_schedule().deck()
    for pin in [f"therm{bit}" for bit in range(15)] + ["test_hold", "test_one"] + [f"test_sel{bit}" for bit in range(4)]:
        assert f"\nV{pin} {pin} 0 PWL(" in text
    assert ".csparam tstop" in text and "Vclk clk_source 0 PWL(" in text and "Vreset rst_n 0 PWL(" in text


def test_compared_levels_are_read_in_cycles_of_one_parity():
    codes = stimulus.codes_schedule()
    assert len({cycle % 2 for cycle in stimulus.code_level_cycles(codes)}) == 1
    off, elements = stimulus.testmode_cycles(stimulus.testmode_schedule())
    assert len({cycle % 2 for cycle in [off] + elements}) == 1
    steps = stimulus.settle_schedule().steps
    for (normal, _), (long, _) in zip(steps[:2], steps[2:]):
        assert (long - normal) % 2 == 0


def test_startup_is_read_past_its_limit():
    # the startup row allows 20 us from the end of the ramp
    schedule = stimulus.startup_schedule()
    last = schedule.held_after(len(schedule.states) - stimulus.TRAILING_CYCLES - 1)
    assert last - schedule.marks["ramp_end"] > 20e-6
    assert last < schedule.stop


def test_stream_title_comes_from_the_record(tmp_path):
    assert stimulus.stream_title() == "a 1 kHz tone at -3 dBFS, 2.8224 MHz clock"
    record = tmp_path / "record.txt"
    record.write_text("# Modulator record for the stream bench: a 9 kHz tone at -1.5 dBFS.\n8\n")
    assert stimulus.stream_title(record) == "a 9 kHz tone at -1.5 dBFS"


def test_stream_title_refuses_a_record_without_one(tmp_path):
    record = tmp_path / "record.txt"
    record.write_text("8\n7\n")
    with pytest.raises(ValueError):
        stimulus.stream_title(record)


def test_array_lines_follow_the_selection_within_the_charge_phase():
    schedule = stimulus.array_schedule()
    deck = schedule.deck()
    for name in ("p1", "p1b", "p2", "p2b", "p2d", "p2db", "ep0", "epb14", "en7", "enb3"):
        assert f"V{name} {name}_source 0 PWL(" in deck
    assert "Vp1d " not in deck
    _, element_cycles = stimulus.testmode_cycles(schedule)
    cycle = element_cycles[5]
    points = schedule.element_points(5, selected=True)
    high = [time for time, level in points if level == 1]
    start = schedule.start[cycle]
    assert any(start < time < schedule.rise(cycle) for time in high)
    assert not any(schedule.rise(cycle) < time < schedule.end(cycle) for time in high)
    # the element's EN line is low in every cycle in which it is selected
    low = schedule.element_points(5, selected=False)
    assert not any(start < time < schedule.rise(cycle) and level == 1 for time, level in low)


def test_array_phases_never_overlap():
    schedule = stimulus.array_schedule()
    p1 = schedule.phase_points(1)
    p2d = schedule.phase_points(2, delayed=True)
    for cycle in range(3):
        p1_high = [time for time, level in p1 if level == 1 and schedule.start[cycle] <= time < schedule.end(cycle)]
        p2_high = [time for time, level in p2d if level == 1 and schedule.start[cycle] <= time < schedule.end(cycle)]
        assert max(p1_high) < min(p2_high)


def test_array_output_is_read_in_the_charge_phase_after_its_transfer():
    schedule = stimulus.array_schedule()
    for cycle in (4, 40):
        assert schedule.end(cycle) < schedule.held_after(cycle) < schedule.rise(cycle + 1)
        assert schedule.rise(cycle + 1) - schedule.held_after(cycle) == pytest.approx(stimulus.GRID)
