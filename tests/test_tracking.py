import pytest

from test_post import LOGIC, run_post, write_waveform

from towpath.measure import MeasureError
from towpath.tracking import Change, Phase, mean_current, tracking_error, tracking_time, wander

VREF = 1.1
DT = 1e-9
STOP = 16e-6
DONE, TRACK = 1.0e-6, 1.2e-6
FIRST_STROBE = 1.5e-6               # rising edge; strobes every 200 ns, high for 100 ns
STEPS = (3.0e-6, 9.0e-6)
COUNTS = (7.275e-6, 13.475e-6)      # each lands 25 ns ahead of a strobe's rising edge
DELTA = 4e-3
COUNT_BUMP = 70e-3


def move_time(step, period):
    """Falling strobe edge that many strobe periods after the one holding a step."""
    k, _ = strobe_index(step)
    return FIRST_STROBE + 200e-9 * (k + period) + 100e-9


def strobe_index(t):
    """Index of the strobe period holding t, and the time into it."""
    k = int((t - FIRST_STROBE) // 200e-9)
    return k, t - FIRST_STROBE - 200e-9 * k


def tracking_record(up_moves, down_moves, offsets, settled_offsets, kick=-1.0e-3, vref_current=2e-9):
    """A tracking run: the level steps at given strobe falls after each dark-current step.

    up_moves and down_moves are the strobe periods after each step whose falling edge moves the level
    one step, offsets the baseline before the last move of each phase, settled_offsets after it.
    """
    columns = {name: [] for name in (
        "time", "v(vdd)", "v(out)", "v(vref)", "v(done)", "v(track)",
        "v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)", "v(half)",
        "v(strobe)", "v(band_up)", "v(band_down)", "i(vdark)", "i(vcount)", "i(vref)",
        "v(xchannel.xrest.xcomparator.ip)", "v(xchannel.xrest.xcomparator.in)",
    )}
    falls = [[(move_time(step, m), sign) for m in moves]
             for step, moves, sign in ((STEPS[0], up_moves, -1), (STEPS[1], down_moves, 1))]
    level_start = 63
    count = int(STOP / DT) + 1
    for i in range(count):
        t = i * DT
        phase = 0 if t < STEPS[1] else 1
        level = level_start + sum(sign for fall, sign in falls[0] + falls[1] if fall <= t)
        last = falls[phase][-1][0]
        if t < STEPS[0]:
            offset = 0.0
        elif t < last:
            offset = offsets[phase]
        else:
            offset = settled_offsets[phase]

        strobe = band_up = band_down = 0.0
        out = VREF + offset
        if t >= TRACK:
            k, into = strobe_index(t)
            if k >= 0:
                strobe = LOGIC if into < 100e-9 else 0.0
                # The side changes on the falling edge ahead of the strobe that it serves
                up = (k + (into >= 100e-9)) % 2 == 0
                band_up, band_down = (LOGIC, 0.0) if up else (0.0, LOGIC)
                if into < 20e-9:
                    out += kick * into / 20e-9
                elif into < 40e-9:
                    out += kick * (40e-9 - into) / 20e-9
        dark = 5e-6 if STEPS[0] <= t < STEPS[1] else 0.0
        current = 0.0
        for onset in COUNTS:
            if onset <= t < onset + 100e-9:
                current = 10e-6
                out += COUNT_BUMP
        shift = -DELTA if band_up else (DELTA if band_down else 0.0)
        bits = [(level >> (6 - b)) & 1 for b in range(7)]
        values = [t, LOGIC, out, VREF, LOGIC if t >= DONE else 0.0, LOGIC if t >= TRACK else 0.0,
                  *[LOGIC * bit for bit in bits], strobe, band_up, band_down, dark, current, vref_current,
                  out + shift, VREF]
        for column, value in zip(columns.values(), values):
            column.append(value)
    return columns


UP = (2, 6, 10, 14)                 # strobe periods after the step
DOWN = (3, 7)


def run(tmp_path, columns):
    write_waveform(tmp_path / "tracking.txt", columns)
    return run_post("tracking_post.py", tmp_path)


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tracking")
    return run(folder, tracking_record(UP, DOWN, (30e-3, -25e-3), (3e-3, -4e-3)))


def test_tracking_post_known_record(known):
    result, figures = known
    assert result.returncode == 0, result.stderr
    assert figures["level_before_up"] == 63
    assert figures["level_after_up"] == 59
    assert figures["level_before_down"] == 59
    assert figures["level_after_down"] == 61
    up = (move_time(STEPS[0], UP[-1]) - STEPS[0]) * 1e6
    down = (move_time(STEPS[1], DOWN[-1]) - STEPS[1]) * 1e6
    assert (up, down) == pytest.approx((2.8, 1.4))
    assert figures["tracking_time_up_us"] == pytest.approx(up, abs=1e-3)
    assert figures["tracking_time_down_us"] == pytest.approx(down, abs=1e-3)
    assert figures["tracking_time_us"] == pytest.approx(up, abs=1e-3)
    assert figures["tracking_error_up_mv"] == pytest.approx(3.0, abs=1e-3)
    assert figures["tracking_error_down_mv"] == pytest.approx(4.0, abs=1e-3)
    assert figures["tracking_error_mv"] == pytest.approx(4.0, abs=1e-3)
    assert figures["baseline_wander"] == 0
    assert figures["strobe_kick_mv"] == pytest.approx(1.0, rel=0.01)
    assert figures["vref_current_ua"] == pytest.approx(2e-3, rel=1e-6)
    assert figures["delta_up_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["delta_down_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["largest_step_mv"] == pytest.approx(27.0, abs=1e-3)
    assert figures["counts"] == 2
    assert figures["counts_on_strobes"] == 2


def test_tracking_post_takes_the_slower_phase_in_both_orders(tmp_path):
    for up, down, slower in ((UP, (3,), "up"), ((2,), DOWN + (11, 15), "down")):
        result, figures = run(tmp_path, tracking_record(up, down, (8e-3, -8e-3), (1e-3, -1e-3)))
        assert result.returncode == 0, result.stderr
        assert figures["tracking_time_us"] == figures[f"tracking_time_{slower}_us"]
        assert figures["tracking_time_up_us"] != figures["tracking_time_down_us"]


def test_tracking_error_from_the_last_change_can_fail(tmp_path):
    # 25 mV after the last change must be seen, and 30 mV before it must not
    result, figures = run(tmp_path, tracking_record(UP, DOWN, (30e-3, 0.0), (2e-3, 25e-3)))
    assert result.returncode == 0, result.stderr
    assert figures["tracking_error_mv"] == pytest.approx(25.0, abs=1e-3)
    assert figures["tracking_error_up_mv"] == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("kick", [1.5e-3, -1.5e-3])
def test_strobe_kick_either_sign(tmp_path, kick):
    result, figures = run(tmp_path, tracking_record(UP, DOWN, (8e-3, -8e-3), (1e-3, -1e-3), kick=kick))
    assert result.returncode == 0, result.stderr
    assert figures["strobe_kick_mv"] == pytest.approx(1.5, rel=0.01)


def test_level_change_late_in_a_phase_is_wander(tmp_path):
    # 28 periods after the step at 9 us is 14.6 us, inside the last 2 us before the end
    result, figures = run(tmp_path, tracking_record(UP, DOWN + (28,), (8e-3, -8e-3), (1e-3, -1e-3)))
    assert result.returncode == 0, result.stderr
    assert figures["wander_down"] == 1
    assert figures["baseline_wander"] == 1


def test_negative_vref_current_reads_as_its_size(tmp_path):
    result, figures = run(tmp_path, tracking_record(UP, DOWN, (8e-3, -8e-3), (1e-3, -1e-3), vref_current=-5e-8))
    assert result.returncode == 0, result.stderr
    assert figures["vref_current_ua"] == pytest.approx(0.05, rel=1e-6)


def test_record_without_a_second_step_fails(tmp_path):
    columns = tracking_record(UP, DOWN, (8e-3, -8e-3), (1e-3, -1e-3))
    columns["i(vdark)"] = [5e-6 if t >= STEPS[0] else 0.0 for t in columns["time"]]
    result, figures = run(tmp_path, columns)
    assert result.returncode != 0
    assert "dark-current steps" in result.stderr


# MEASUREMENT FUNCTIONS

def test_tracking_time_needs_a_change():
    phase = Phase(step=1e-6, stop=5e-6, level_before=10, level_after=10, last_change=None, changes=0)
    with pytest.raises(MeasureError, match="never moved"):
        tracking_time(phase)


def test_tracking_error_without_a_quiet_baseline_fails():
    phase = Phase(step=1e-6, stop=5e-6, level_before=10, level_after=9, last_change=4e-6, changes=1)
    with pytest.raises(MeasureError, match="no quiet baseline"):
        tracking_error(phase, [(3e-6, 0.001)])


def test_wander_counts_only_inside_the_window():
    changes = [Change(1e-6, 3, 2), Change(4e-6, 2, 1), Change(5e-6, 1, 2)]
    assert wander(changes, 3.5e-6, 5e-6) == 1
    assert wander(changes, 0.5e-6, 6e-6) == 3


def test_mean_current_needs_two_strobes():
    with pytest.raises(MeasureError, match="fewer than two"):
        mean_current([0.0, 1.0], [0.0, 0.0], [0.5])
