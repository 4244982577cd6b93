import json
import math
import shutil
import sys
from bisect import bisect_right
from pathlib import Path

import pytest

from towpath.logic import (
    OUTPUTS,
    ChannelModel,
    InputCurrent,
    LogicError,
    decode,
    evaluate,
    level_changes,
    level_margin,
    level_series,
    reset_unknowns,
    summary,
    target_code,
    write_setup,
)
from towpath.waveform import WaveformError, read

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic_bench  # noqa: E402

MODEL = ChannelModel.from_parameters(logic_bench.MODEL)
SUPPLY, VREF, PERIOD = logic_bench.SUPPLY, logic_bench.VREF, logic_bench.PERIOD
CLOCK_DELAY = 50e-9     # first rising edge, as in the deck
EDGE = 1e-9
OUTPUT_DELAY = 2e-9     # clock to output

Plan = logic_bench.Plan
SEQUENCES = logic_bench.SEQUENCES
TRACKING = {plan.name: plan for plan in logic_bench.TRACKING}
DELTA = logic_bench.DELTA_SHARE * MODEL.step
PLANS = [Plan("code_44", 44.5), Plan("beyond_code_63_by_1", 64.5), Plan("code_05", 5.5)] + SEQUENCES


# CYCLE MODEL OF THE SEARCH AND TRACKING

class Search:
    """The search and tracking as the architecture describes them, with switches for slips that the bench must catch."""

    def __init__(self, restart_when_busy=False, reset_keeps_code=False, vote=4, keep_vote_on_drop=False,
                 wrap_at_ends=False, band_down_first=False, track_before_done=False, en_ignored_when_tracking=False):
        self.restart_when_busy = restart_when_busy
        self.reset_keeps_code = reset_keeps_code
        self.vote = vote
        self.keep_vote_on_drop = keep_vote_on_drop
        self.wrap_at_ends = wrap_at_ends
        self.band_down_first = band_down_first
        self.track_before_done = track_before_done
        self.en_ignored_when_tracking = en_ignored_when_tracking
        self.code = 0
        self.reset()

    def reset(self):
        self.meta = self.sync = self.last = 0
        self.track_meta = self.track_sync = 0
        self.busy = self.count = 0
        self.trial = 5
        if not self.reset_keeps_code:
            self.code = 0b100000
        self.half = self.strobe = self.done = 0
        self.up = self.down = 0
        self.run = self.run_high = 0

    def clock(self, en, track, cmp):
        request = self.sync and not self.last
        tracking = self.track_sync and (self.done or self.track_before_done)
        self.meta, self.sync, self.last = en, self.meta, self.sync
        self.track_meta, self.track_sync = track, self.track_meta
        busy = self.busy or (self.en_ignored_when_tracking and tracking)
        if request and (self.restart_when_busy or not busy):
            self.busy, self.count, self.trial = 1, 0, 5
            self.code, self.half, self.strobe, self.done = 0b100000, 0, 0, 0
            self.up = self.down = self.run = 0
            return
        if not self.busy:
            self.track(tracking, cmp)
            return
        count, self.count = self.count, self.count + 1
        if count == 9:
            self.code = 0b100000
        elif count >= 10 and count % 2 == 0:
            self.strobe = 1
        elif count > 10:
            self.strobe = 0
            if cmp:
                self.code &= ~(1 << self.trial)
            if self.trial:
                self.code |= 1 << (self.trial - 1)
                self.trial -= 1
            if count == 21:
                self.half = self.done = 1
                self.busy = 0

    def track(self, tracking, cmp):
        if not tracking:
            self.strobe = self.up = self.down = 0
            if not self.keep_vote_on_drop:
                self.run = 0
        elif not (self.up or self.down):
            self.up, self.down = (0, 1) if self.band_down_first else (1, 0)
        elif not self.strobe:
            self.strobe = 1
        else:
            self.strobe = 0
            self.up, self.down = self.down, self.up
            self.run = self.run + 1 if self.run and cmp == self.run_high else 1
            self.run_high = cmp
            if self.run == self.vote:
                self.run = 0
                level = 2 * self.code + self.half + (-1 if cmp else 1)
                level = level % 128 if self.wrap_at_ends else min(max(level, 0), 127)
                self.code, self.half = level >> 1, level & 1

    def outputs(self):
        return ([(self.code >> bit) & 1 for bit in range(5, -1, -1)]
                + [self.half, self.strobe, self.done, self.up, self.down])


# SYNTHETIC RECORD

def pwl_value(points, instant):
    index = bisect_right(points, (instant, math.inf))
    if index == 0:
        return points[0][1]
    if index == len(points):
        return points[-1][1]
    (t0, v0), (t1, v1) = points[index - 1], points[index]
    return v0 + (v1 - v0) * (instant - t0) / (t1 - t0)


def clock_value(instant):
    if instant < CLOCK_DELAY:
        return 0.0
    phase = (instant - CLOCK_DELAY) % PERIOD
    if phase < EDGE:
        return SUPPLY * phase / EDGE
    if phase < PERIOD / 2:
        return SUPPLY
    if phase < PERIOD / 2 + EDGE:
        return SUPPLY * (1 - (phase - PERIOD / 2) / EDGE)
    return 0.0


def record(planned, search=None, shift=None):
    """Cases and waveform columns of the search under the bench's own schedule. shift delays named outputs."""
    search = search or Search()
    shift = shift or {}
    cases, current, en, rst_n, track = logic_bench.schedule(MODEL, planned)
    stop = cases[-1].stop + PERIOD

    # Events in time order: clock edges, and rst_n falling, which acts at once
    edges = [CLOCK_DELAY + k * PERIOD for k in range(int((stop - CLOCK_DELAY) / PERIOD) + 1)]
    falls = [t1 for (t0, v0), (t1, v1) in zip(rst_n, rst_n[1:]) if v0 > SUPPLY / 2 > v1]
    changes = [(0.0, search.outputs())]
    for instant, kind in sorted([(e, "clock") for e in edges] + [(f, "reset") for f in falls]):
        if kind == "reset" or pwl_value(rst_n, instant) < SUPPLY / 2:
            search.reset()
        else:
            reference = VREF + DELTA * (search.up - search.down)
            above = MODEL.baseline(search.code, search.half, pwl_value(current, instant)) > reference
            search.clock(int(pwl_value(en, instant) > SUPPLY / 2), int(pwl_value(track, instant) > SUPPLY / 2),
                         int(above))
        changes.append((instant + OUTPUT_DELAY, search.outputs()))

    times = {0.0, stop}
    times.update(t for e in edges for t in (e, e + EDGE, e + PERIOD / 2, e + PERIOD / 2 + EDGE))
    times.update(t for t, _ in en + rst_n + track)
    for name in OUTPUTS:
        times.update(t + shift.get(name, 0.0) + step for t, _ in changes for step in (0.0, EDGE))
    times = sorted(t for t in times if t <= stop)

    columns = {"time": times, "v(clk)": [clock_value(t) for t in times],
               "v(rst_n)": [pwl_value(rst_n, t) for t in times], "v(en)": [pwl_value(en, t) for t in times],
               "v(track)": [pwl_value(track, t) for t in times]}
    for index, name in enumerate(OUTPUTS):
        delay = shift.get(name, 0.0)
        points = []
        for at, levels in changes:
            level = SUPPLY * levels[index]
            points += [(at + delay, points[-1][1] if points else level), (at + delay + EDGE, level)]
        columns[name] = [pwl_value(points, t) for t in times]
    return cases, current, columns


def write_run(folder, cases, current, columns, delta=DELTA):
    folder.mkdir(parents=True, exist_ok=True)
    write_setup(folder / "cases.json", SUPPLY, VREF, delta, logic_bench.MODEL, cases, current)
    names = list(columns)
    with open(folder / "logic.txt", "w") as handle:
        handle.write(" ".join(f"{name:<16}" for name in names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value: .9e}" for value in row) + "\n")
    return folder


def failed(outcomes):
    return {outcome.name: outcome.problems for outcome in outcomes if outcome.problems}


# BASELINE FUNCTION

def test_target_codes_by_hand():
    typical = ChannelModel(offset=0.766, step=10.81e-3, half_step=5.4e-3, tz=10.3e3, swing=10.0)
    # (1.1 - 0.766) / 10.81 mV = 30.9
    assert target_code(typical, 1.1, 0.0) == 30
    # -30 uA through 10.3 kOhm: (1.1 - 0.457) / 10.81 mV = 59.5
    assert target_code(typical, 1.1, -30e-6) == 59
    # +3 uA: (1.1 - 0.7969) / 10.81 mV = 28.04, just above a level
    assert target_code(typical, 1.1, 3e-6) == 28
    assert target_code(typical, 1.1, 40e-6) == 0
    assert target_code(typical, 1.1, -70e-6) == 63
    assert level_margin(typical, 1.1, typical.current_for(1.1 - 44.5 * 10.81e-3)) == pytest.approx(0.5)


def test_case_that_reaches_the_output_limit_fails():
    limited = ChannelModel(offset=0.766, step=10.81e-3, half_step=5.4e-3, tz=10.3e3, swing=1.0)
    assert target_code(limited, 1.1, -9e-6) == 39
    with pytest.raises(LogicError, match="reaches the model's output limit"):
        target_code(limited, 1.1, -30e-6)
    with pytest.raises(LogicError, match="reaches the model's output limit"):
        limited.current_for(1.1 - 44.5 * 10.81e-3)


def test_every_code_is_planned_mid_way_between_levels():
    planned = [plan for plan in logic_bench.plans() if plan.name not in TRACKING]
    assert len(planned) == 72
    cases, *_ = logic_bench.schedule(MODEL, planned)
    targets = [target_code(MODEL, VREF, case.current) for case in cases]
    assert set(targets) == set(range(64))
    assert targets.count(0) == 3 and targets.count(63) == 3
    margins = [level_margin(MODEL, VREF, case.current) for case in cases]
    assert min(margins) == pytest.approx(0.5, abs=1e-6)


# KNOWN RECORD

def test_correct_search_passes_every_case(tmp_path):
    folder = write_run(tmp_path, *record(PLANS))
    outcomes = evaluate(folder)
    assert failed(outcomes) == {}
    assert [outcome.code for outcome in outcomes] == [44, 63, 5, 45, 22, 51, 12]
    assert summary(outcomes) == (7, 0)


def test_reversed_bit_order_is_caught(tmp_path):
    cases, current, columns = record(PLANS)
    bits = ["v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]
    columns.update({name: columns[other] for name, other in zip(bits, reversed(bits))})
    failures = failed(evaluate(write_run(tmp_path, cases, current, columns)))
    # 45, 51 and 63 read the same either way round, but no trial code does
    assert set(failures) == {case.name for case in cases}
    assert failures["code_44"] == ["code read 000001 after edge 3 from en rising, expected 100000"]


def test_outputs_on_the_falling_clock_edge_are_caught(tmp_path):
    cases, current, columns = record(PLANS, shift={name: PERIOD / 2 for name in OUTPUTS})
    outcomes = evaluate(write_run(tmp_path, cases, current, columns))
    assert len(failed(outcomes)) == len(PLANS)


def test_done_a_cycle_late_is_caught(tmp_path):
    cases, current, columns = record(PLANS, shift={"v(done)": PERIOD})
    failures = failed(evaluate(write_run(tmp_path, cases, current, columns)))
    assert set(failures) == {case.name for case in cases}
    assert failures["code_44"] == ["done read 0 after edge 25 from en rising, expected 1"]


def test_strobe_a_cycle_late_is_caught(tmp_path):
    cases, current, columns = record(PLANS, shift={"v(strobe)": PERIOD})
    failures = failed(evaluate(write_run(tmp_path, cases, current, columns)))
    assert failures["code_05"] == ["strobe read 0 after edge 14 from en rising, expected 1"]


def test_second_edge_that_restarts_the_search_is_caught(tmp_path):
    cases, current, columns = record(PLANS, search=Search(restart_when_busy=True))
    failures = failed(evaluate(write_run(tmp_path, cases, current, columns)))
    # The restarted search runs on into the next case, whose strobe is then high before its request
    assert set(failures) == {"second_en_edge", "reset_mid_search"}
    assert failures["reset_mid_search"] == ["strobe read 1 after edge 0 from en rising, expected 0"]
    assert "done read 0 after edge 25 from en rising, expected 1" in failures["second_en_edge"]


def test_reset_that_leaves_the_trial_bits_is_caught(tmp_path):
    cases, current, columns = record(PLANS, search=Search(reset_keeps_code=True))
    failures = failed(evaluate(write_run(tmp_path, cases, current, columns)))
    assert set(failures) == {"reset_mid_search"}
    assert failures["reset_mid_search"][0].startswith("code read 001000 20 ns after rst_n fell, expected 100000")


# TRACKING

def levels(columns, case, edges):
    """7-bit level read 40 ns after the given edges, counted from en rising at period 1 of the case."""
    found = []
    for edge in edges:
        instant = case.start + (edge + 0.5) * PERIOD + 40e-9
        bits = [pwl_value(list(zip(columns["time"], columns[name])), instant) > SUPPLY / 2 for name in OUTPUTS[:7]]
        found.append(sum(bit << (6 - index) for index, bit in enumerate(bits)))
    return found


def test_dead_band_holds_an_odd_level_mid_way():
    # A whole code and a half below vref, code c with the half cell sits 0.032 step above vref, inside the band,
    # and its neighbours sit half a step out on either side
    current = logic_bench.current_at(MODEL, 20.5)
    inside = MODEL.baseline(20, 1, current) - VREF
    assert abs(inside) < DELTA - 0.1 * MODEL.step
    assert MODEL.baseline(20, 0, current) - VREF == pytest.approx(-0.5 * MODEL.step)
    assert MODEL.baseline(21, 0, current) - VREF == pytest.approx(0.5 * MODEL.step)
    assert 0.5 * MODEL.step - DELTA >= 0.1 * MODEL.step


def test_correct_tracking_passes_every_case(tmp_path):
    cases, current, columns = record(list(TRACKING.values()))
    outcomes = evaluate(write_run(tmp_path, cases, current, columns))
    assert failed(outcomes) == {}
    by_name = {case.name: case for case in cases}
    # Walks one step a vote, eight cycles, and holds; saturates at both ends
    assert levels(columns, by_name["current_step_while_tracking"], [45, 46, 54, 88, 100, 108, 148, 165]) == [
        55, 56, 57, 61, 61, 60, 55, 55]
    assert levels(columns, by_name["track_at_level_0"], [33, 34, 65]) == [1, 0, 0]
    assert levels(columns, by_name["track_at_level_127"], [25, 65]) == [127, 127]
    assert levels(columns, by_name["track_dropped_mid_vote"], [39, 40, 59, 60, 92, 105]) == [21, 22, 22, 23, 27, 27]


@pytest.mark.parametrize(
    "slip, cases, first",
    [
        (dict(keep_vote_on_drop=True), {"track_dropped_mid_vote"},
         "half read 1 after edge 56 from en rising, expected 0"),
        (dict(wrap_at_ends=True), {"track_at_level_0", "track_at_level_127"},
         "code read 000000 after edge 34 from en rising, expected 111111"),
        (dict(vote=3), {"dark_count_on_strobe", "track_at_level_0", "track_dropped_mid_vote", "en_while_tracking",
                        "current_step_while_tracking"},
         "half read 0 after edge 38 from en rising, expected 1"),
        (dict(band_down_first=True), set(TRACKING) - {"track_low_current_step"},
         "band_up read 0 after edge 26 from en rising, expected 1"),
        (dict(track_before_done=True), {"reset_while_tracking"},
         "band_up read 1 after edge 46 from en rising, expected 0"),
        (dict(en_ignored_when_tracking=True), {"en_while_tracking"},
         "code read 110011 after edge 52 from en rising, expected 100000"),
    ],
)
def test_tracking_slips_are_caught(tmp_path, slip, cases, first):
    found, current, columns = record(list(TRACKING.values()), search=Search(**slip))
    failures = failed(evaluate(write_run(tmp_path, found, current, columns)))
    assert set(failures) == cases
    assert first in [problem for problems in failures.values() for problem in problems]


def test_band_outputs_swapped_are_caught(tmp_path):
    cases, current, columns = record([TRACKING["track_after_idle"]])
    columns["v(band_up)"], columns["v(band_down)"] = columns["v(band_down)"], columns["v(band_up)"]
    failures = failed(evaluate(write_run(tmp_path, cases, current, columns)))
    assert failures["track_after_idle"] == ["band_up read 0 after edge 52 from en rising, expected 1",
                                            "band_down read 1 after edge 52 from en rising, expected 0"]


def test_plan_that_leaves_track_high_fails():
    with pytest.raises(logic_bench.BenchError, match="must end with track low"):
        logic_bench.schedule(MODEL, [Plan("held", 20.5, track=((2, 1),), length=60)])


def test_current_step_just_before_a_decision_fails(tmp_path):
    # Decision edges fall at periods 28.5, 30.5 ...; a step at 30.2 leaves 30 ns to settle
    racing = [Plan("step_late", 20.5, track=((2, 1), (56, 0)), steps=((30.2, 21.5),), length=60)]
    with pytest.raises(LogicError, match="case step_late: the input current changes within 40 ns before the decision"):
        evaluate(write_run(tmp_path, *record(racing)))


def test_level_too_close_to_a_reference_fails(tmp_path):
    # With delta at 0.1 step, the held level sits 0.068 step below vref + delta
    cases, current, columns = record([TRACKING["track_during_search"]])
    with pytest.raises(LogicError, match="case track_during_search: the decision at .* sits 0.0679 steps from its"):
        evaluate(write_run(tmp_path, cases, current, columns, delta=0.1 * MODEL.step))


def test_track_racing_the_clock_fails(tmp_path):
    racing = [Plan("racing", 20.5, track=((8.45, 1), (56, 0)), length=60)]
    with pytest.raises(LogicError, match="case racing: track rising at .* lies within 10 ns of a clock edge"):
        evaluate(write_run(tmp_path, *record(racing)))


def test_input_current_reads_its_points():
    current = InputCurrent([(0.0, 0.0), (1e-6, 0.0), (1.01e-6, 2e-6), (2e-6, 2e-6)])
    assert current.at(1.005e-6) == pytest.approx(1e-6)
    assert current.at(5e-6) == 2e-6
    assert current.steady(1.1e-6, 1.9e-6)
    assert not current.steady(0.5e-6, 1.001e-6)
    assert not current.steady(0.99e-6, 1.5e-6)


def test_level_changes_count_steps_and_jumps():
    assert level_changes([5, 5, 6, 6, 5, 127, 0, 0]) == (4, 2)
    assert level_changes([0, 127]) == (1, 1)
    assert level_changes([40, 40, 40]) == (0, 0)


def test_level_series_of_a_walk_and_of_a_wrap(tmp_path):
    cases, current, columns = record([TRACKING["current_step_while_tracking"]])
    waveform = read(write_run(tmp_path / "walk", cases, current, columns) / "logic.txt")
    series = level_series(decode(waveform, SUPPLY), cases[0].start + 26 * PERIOD, cases[0].stop)
    assert (series[0], max(series), series[-1]) == (55, 61, 55)
    assert level_changes(series) == (12, 0)
    # 1, 0, then 127 on the next vote
    cases, current, columns = record([TRACKING["track_at_level_0"]], search=Search(wrap_at_ends=True))
    waveform = read(write_run(tmp_path / "wrap", cases, current, columns) / "logic.txt")
    series = level_series(decode(waveform, SUPPLY), cases[0].start + 26 * PERIOD, cases[0].stop)
    assert series[:9] == [1] * 8 + [0] and 127 in series
    assert level_changes(series)[1] >= 1


def test_level_series_of_an_empty_window_fails(tmp_path):
    cases, current, columns = record(PLANS[:1])
    waveform = read(write_run(tmp_path, cases, current, columns) / "logic.txt")
    with pytest.raises(LogicError, match="no clock edge between"):
        level_series(decode(waveform, SUPPLY), 1.0e-6, 1.03e-6)


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize(
    "case, error, message",
    [
        ("logic_garbled", WaveformError, "line 4 is not numeric"),
        ("logic_missing_column", WaveformError, "no column v\\(done\\)"),
        ("logic_truncated", LogicError, "record ends at 300.0 ns, before the last case"),
        ("logic_bad_cases", LogicError, "malformed case list"),
        ("logic_no_run", WaveformError, "no such waveform file"),
    ],
)
def test_bad_inputs_fail(case, error, message):
    with pytest.raises(error, match=message):
        evaluate(CASES / case)


def test_missing_case_list_fails(tmp_path):
    with pytest.raises(LogicError, match="no such case list"):
        evaluate(tmp_path)


def test_case_list_without_the_dead_band_fails(tmp_path):
    record = json.loads((CASES / "logic_truncated" / "cases.json").read_text())
    for name in ("delta", "input"):
        partial = {key: value for key, value in record.items() if key != name}
        (tmp_path / "cases.json").write_text(json.dumps(partial))
        with pytest.raises(LogicError, match=f"malformed case list \\('{name}'\\)"):
            evaluate(tmp_path)


def test_output_between_levels_fails(tmp_path):
    cases, current, columns = record(PLANS[:1])
    columns["v(half)"] = [0.9 if 1.0e-6 < t < 1.2e-6 else v for t, v in zip(columns["time"], columns["v(half)"])]
    with pytest.raises(LogicError, match="v\\(half\\) is 0.9 V at 1090.5 ns, between logic levels"):
        evaluate(write_run(tmp_path, cases, current, columns))


def test_case_without_a_request_fails(tmp_path):
    cases, current, columns = record(PLANS[:1])
    columns["v(en)"] = [0.0] * len(columns["time"])
    with pytest.raises(LogicError, match="case code_44: en never rises"):
        evaluate(write_run(tmp_path, cases, current, columns))


def test_en_racing_the_clock_fails(tmp_path):
    racing = [Plan("code_44", 44.5, en=((1.48, 1), (28, 0)))]
    with pytest.raises(LogicError, match="case code_44: en rising at 648.5 ns lies within 10 ns of a clock edge"):
        evaluate(write_run(tmp_path, *record(racing)))


def test_irregular_clock_fails(tmp_path):
    cases, current, columns = record(PLANS[:1])
    columns["v(clk)"] = [0.0 if 1.5e-6 < t < 1.7e-6 else v for t, v in zip(columns["time"], columns["v(clk)"])]
    with pytest.raises(LogicError, match="clock period varies"):
        evaluate(write_run(tmp_path, cases, current, columns))


# RESET TEST IN ICARUS

SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
TESTBENCH = ROOT / "benches" / "reset_tb.sv"
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


def slipped_rtl(folder, old, new):
    folder.mkdir()
    for source in SOURCES:
        text = source.read_text()
        if source.name == "sar_search.sv":
            assert old in text
            text = text.replace(old, new, 1)
        (folder / source.name).write_text(text)
    return sorted(folder.glob("*.sv"))


@needs_icarus
def test_reset_leaves_no_output_unknown(tmp_path):
    unknowns, log = reset_unknowns(SOURCES, TESTBENCH, tmp_path)
    assert unknowns == 0
    assert "unknown" not in log.replace("reset_unknowns", "")


@needs_icarus
def test_register_left_out_of_reset_is_counted(tmp_path):
    in_reset = "            half      <= 1'b0;\n            strobe    <= 1'b0;\n"
    sources = slipped_rtl(tmp_path / "rtl", in_reset, in_reset.split("\n", 1)[1])
    unknowns, log = reset_unknowns(sources, TESTBENCH, tmp_path)
    assert unknowns == 1
    assert "unknown after reset: half" in log


@needs_icarus
def test_reset_test_that_does_not_compile_fails(tmp_path):
    sources = slipped_rtl(tmp_path / "rtl", "endmodule", "")
    with pytest.raises(LogicError, match="iverilog failed"):
        reset_unknowns(sources, TESTBENCH, tmp_path)


@needs_icarus
def test_reset_test_without_its_figure_fails(tmp_path):
    testbench = tmp_path / "reset_tb.sv"
    text = TESTBENCH.read_text()
    assert "$display(\"reset_unknowns" in text
    testbench.write_text(text.replace("$display(\"reset_unknowns", "$display(\"unknown_count"))
    with pytest.raises(LogicError, match="printed no single reset_unknowns figure"):
        reset_unknowns(SOURCES, testbench, tmp_path)
