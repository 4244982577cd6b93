import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from towpath.logic import (  # noqa: E402
    Case,
    ChannelModel,
    LogicError,
    evaluate,
    reset_unknowns,
    summary,
    write_setup,
)
from towpath.measure import MeasureError  # noqa: E402
from towpath.model_fit import FitError, compile_model  # noqa: E402
from towpath.waveform import WaveformError, run_folder  # noqa: E402

# MODEL PARAMETERS
# The model bench's fit at tt (make records, doc/records.rst), rounded. swing is the bench's own: it lifts
# the output limit far above the input term of up to 0.4 V that sets the cases, so the baseline stays the
# linear function of code and current that the expected codes are computed from.
MODEL = {
    "tz": 10.44e3,
    "fn": 52.95e6,
    "zeta": 0.5266,
    "fp": 26.79e6,
    "offset": 0.6806,
    "step": 13.39e-3,
    "half_step": 7.125e-3,
    "swing": 10.0,
}
SUPPLY = 1.8
VREF = 1.1

# DEAD BAND
# The comparator's reference moves by delta up and down on alternate tracking strobes. 0.3 of the model's
# step is about 4 mV at tt, near the circuit's band. At the cases' positions, half way between two decision
# levels of the search, it keeps every level of the 7-bit value 0.2 step or more from both references.
DELTA_SHARE = 0.3

# SCHEDULE
# Times are in clock periods from each case's start. Cases start 50 ns after a rising clock edge, so en, rst_n,
# track and the current steps move mid-cycle and never race the clock. The edge counted as n from en rising
# (at period 1) lies at period n + 0.5.
PERIOD = 100e-9
FIRST_START = 5         # periods, after the power-on reset
POWER_ON_RESET = 3.75   # periods
EDGE = 1e-9             # s, edges of en, rst_n and track
CURRENT_EDGE = 10e-9    # s, steps of the input current
MAX_STEP = 10e-9        # s, largest time step; the clock and the bridges add their own breakpoints
CALIBRATION = {"en": ((1, 1), (28, 0)), "length": 30}

# DARK COUNT
# A pulse of input current that covers the end of one tracking strobe, so that the comparator holds it as an
# "above" decision. It rises 45 ns before the edge that ends the strobe, more than the 40 ns that the checks
# give the output to settle, and falls 15 ns after it.
DARK_COUNT = 2e-6       # A, about 20 mV at out
DARK_LEAD = 45e-9       # s
DARK_TAIL = 15e-9       # s
DARK_EDGE = 2e-9        # s


@dataclass(frozen=True)
class Plan:
    name: str
    position: float                 # steps below vref of the output at code 0, half cell off
    en: tuple = CALIBRATION["en"]   # (period, level)
    rst_n: tuple = ()               # (period, level)
    length: int = CALIBRATION["length"]
    track: tuple = ()               # (period, level); a case ends with track low
    steps: tuple = ()               # (period, position) of the input current
    dark: tuple = ()                # periods of the edges that end the strobes that dark counts meet


SEQUENCES = [
    Plan("one_cycle_en", 45.5, en=((1, 1), (2, 0))),
    Plan("en_dropped", 22.5, en=((1, 1), (16, 0))),
    Plan("second_en_edge", 51.5, en=((1, 1), (6, 0), (15, 1), (28, 0))),
    Plan("reset_mid_search", 12.5, en=((1, 1), (20, 0), (23, 1), (48, 0)), rst_n=((18.75, 0), (21.75, 1)), length=50),
]

# TRACKING CASES
# With track high from period 2, tracking starts on edge 26, the first after done: band_up on 26, the strobe on
# 27, and decisions on every even edge from 28, band_up on 28, 32, 36 ... and band_down on 30, 34, 38 ...
# Current steps fall at odd periods, 150 ns before the next decision.
TRACKING = [
    Plan("track_during_search", 20.5, track=((8, 1), (56, 0)), length=60),
    Plan("track_after_idle", 45.5, track=((50, 1), (90, 0)), length=96),
    Plan("track_low_current_step", 58.5, steps=((41, 60.5),), length=70),
    Plan("track_at_level_0", -2.5, track=((2, 1), (66, 0)), length=70),
    Plan("track_at_level_127", 66.5, track=((2, 1), (66, 0)), length=70),
    Plan("dark_count_on_strobe", 33.5, track=((2, 1), (56, 0)), dark=(36.5,), length=60),
    # A walk up; track drops after the second decision of a vote (edge 44) and returns, raising band_up on 52
    Plan("track_dropped_mid_vote", 10.5, track=((30, 1), (43, 0), (50, 1), (104, 0)), steps=((28, 13.5),),
         length=110),
    Plan("en_while_tracking", 50.5, en=((1, 1), (28, 0), (50, 1), (78, 0)), track=((2, 1), (96, 0)),
         steps=((41, 53.5),), length=100),
    Plan("reset_while_tracking", 5.5, en=((1, 1), (28, 0), (46, 1), (74, 0)), rst_n=((40.75, 0), (43.75, 1)),
         track=((2, 1), (86, 0)), steps=((45, 7.5),), length=90),
    Plan("current_step_while_tracking", 27.5, track=((2, 1), (166, 0)), steps=((41, 30.5), (101, 27.5)),
         length=170),
]

# Positions past each end of the range, in steps of the decision levels
BEYOND = {"beyond_code_0_by_1": -0.5, "beyond_code_0_by_4": -3.5,
          "beyond_code_63_by_1": 64.5, "beyond_code_63_by_4": 67.5}
ORDER_STRIDE = 37       # visits the 64 codes out of order, so no case inherits its neighbour's bits

# ngspice ignores a model parameter that it does not know, which would part the deck from the expected codes
ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|cannot open|unable to open|unrecognized parameter",
    re.I | re.M,
)


class BenchError(Exception):
    pass


def current_at(model, position):
    """Input current that puts the output at code 0, half cell off, position steps below vref."""
    return model.current_for(VREF - position * model.step)


def plans():
    """Every case of the bench: the 64 codes, the ends, the search sequences and the tracking cases."""
    found = [Plan(f"code_{code:02d}", code + 0.5) for code in ((k * ORDER_STRIDE) % 64 for k in range(64))]
    found += [Plan(name, position) for name, position in BEYOND.items()]
    return found + SEQUENCES + TRACKING


def edges(points, start, planned, supply):
    for at, high in planned:
        instant = start + at * PERIOD
        if instant <= points[-1][0]:
            raise BenchError(f"edges at {at} periods are out of order")
        points += [(instant, points[-1][1]), (instant + EDGE, supply * high)]


def schedule(model, planned, supply=SUPPLY):
    """Cases and the PWL points of the input current, en, rst_n and track."""
    cases, current, en, rst_n, track = [], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    rst_n += [(POWER_ON_RESET * PERIOD, 0.0), (POWER_ON_RESET * PERIOD + EDGE, supply)]
    start = FIRST_START * PERIOD
    for plan in planned:
        if plan.track and (plan.track[-1][1] or plan.track[-1][0] > plan.length - 3):
            raise BenchError(f"case {plan.name} must end with track low for its last 3 periods")
        amperes = current_at(model, plan.position)
        changes = [(start, amperes, CURRENT_EDGE)]
        changes += [(start + at * PERIOD, current_at(model, position), CURRENT_EDGE) for at, position in plan.steps]
        for at in plan.dark:
            changes += [(start + at * PERIOD - DARK_LEAD, DARK_COUNT, DARK_EDGE),
                        (start + at * PERIOD + DARK_TAIL, -DARK_COUNT, DARK_EDGE)]
        level, dark = current[-1][1], 0.0
        for instant, value, edge in sorted(changes):
            if instant <= current[-1][0]:
                raise BenchError(f"case {plan.name}: current changes overlap at {instant * 1e9:.1f} ns")
            if edge == DARK_EDGE:
                dark += value
            else:
                level = value
            current += [(instant, current[-1][1]), (instant + edge, level + dark)]
        for points, planned_edges in ((en, plan.en), (rst_n, plan.rst_n), (track, plan.track)):
            edges(points, start, planned_edges, supply)
        stop = start + plan.length * PERIOD
        cases.append(Case(plan.name, start, stop, amperes))
        start = stop
    return cases, current, en, rst_n, track


def pwl(points):
    pairs = [f"{t:.6e} {v:.6e}" for t, v in points]
    lines = [" ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4)]
    return "PWL(" + "\n+ ".join(lines) + ")"


def write_stimulus(path, model_parameters, current, en, rst_n, track, stop, supply, delta):
    card = " ".join(f"{name}={value:.6g}" for name, value in model_parameters.items())
    path.write_text(
        f".param supply={supply} vref={VREF} delta={delta:.6g}\n"
        f".model chanmodel towpath_channel {card}\n"
        f"Iin 0 in {pwl(current)}\n"
        f"Ven en_source 0 {pwl(en)}\n"
        f"Vrst rst_source 0 {pwl(rst_n)}\n"
        f"Vtrack track_source 0 {pwl(track)}\n"
        f".tran {MAX_STEP:.6e} {stop:.6e}\n"
    )


def write_deck(folder, parameters, current, en, rst_n, track, stop, supply, delta, saved=()):
    """The bench's deck and stimulus in folder, with the model compiled beside them."""
    library = ROOT / "build" / "cosim" / "sar_cosim.so"
    if not library.exists():
        raise BenchError(f"{library} is missing (make cosim)")
    compile_model(folder)
    write_stimulus(folder / "logic_stimulus.sp", parameters, current, en, rst_n, track, stop, supply, delta)
    deck = (ROOT / "benches" / "logic.sp").read_text().replace("$ROOT", str(ROOT))
    extra = "".join(f" v({node})" for node in saved)
    deck = deck.replace(" v(band_down)\n", f" v(band_down){extra}\n")
    (folder / "logic.sp").write_text(deck)
    (folder / "logic.txt").unlink(missing_ok=True)


def run(command, log, folder):
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    if done.returncode != 0 or ERROR_LINE.search(text):
        found = ERROR_LINE.search(text)
        line = text[found.start():].splitlines()[0].strip() if found else f"exit code {done.returncode}"
        raise BenchError(f"{command[0]} failed: {line}; see {log}")


def simulate(folder, parameters, planned, supply=SUPPLY, saved=()):
    """Runs the planned cases on the model with these parameters in folder, and checks each one."""
    model = ChannelModel.from_parameters(parameters)
    delta = DELTA_SHARE * model.step
    cases, current, en, rst_n, track = schedule(model, planned, supply)
    write_setup(folder / "cases.json", supply, VREF, delta, parameters, cases, current)
    write_deck(folder, parameters, current, en, rst_n, track, cases[-1].stop + PERIOD, supply, delta, saved)
    run(["ngspice", "-b", "logic.sp"], folder / "ngspice.log", folder)
    return evaluate(folder)


def main():
    folder = run_folder()

    # RESET TEST
    unknowns, log = reset_unknowns(sorted((ROOT / "rtl").glob("*.sv")), ROOT / "benches" / "reset_tb.sv", folder)
    for line in log.splitlines():
        if line.startswith("unknown "):
            print(line)

    # SIMULATION AND CHECKS
    outcomes = simulate(folder, MODEL, plans())
    codes, failures = summary(outcomes)
    for outcome in outcomes:
        if outcome.problems:
            print(f"failed case {outcome.name} (target code {outcome.code}): {'; '.join(outcome.problems)}")

    return {
        "cases": codes,
        "failures": failures,
        "reset_unknowns": unknowns,
        "calibrations": len(outcomes) - len(TRACKING),
        "sequence_cases": len(SEQUENCES),
        "tracking_cases": len(TRACKING),
    }


if __name__ == "__main__":
    try:
        figures = main()
    except (BenchError, FitError, LogicError, WaveformError, MeasureError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value}")
