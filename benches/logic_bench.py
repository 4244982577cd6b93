import re
import subprocess
import sys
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
    "fn": 52.88e6,
    "zeta": 0.5312,
    "fp": 28.02e6,
    "offset": 0.6816,
    "step": 13.41e-3,
    "half_step": 7.136e-3,
    "swing": 10.0,
}
SUPPLY = 1.8
VREF = 1.1

# SCHEDULE
# Times are in clock periods from each case's start. Cases start 50 ns after a rising clock edge, so en and
# rst_n move mid-cycle and never race the clock.
PERIOD = 100e-9
FIRST_START = 5         # periods, after the power-on reset
POWER_ON_RESET = 3.75   # periods
EDGE = 1e-9             # s, edges of en and rst_n
CURRENT_EDGE = 10e-9    # s, steps of the input current
MAX_STEP = 10e-9        # s, largest time step; the clock and the bridges add their own breakpoints
CALIBRATION = {"en": [(1, 1), (28, 0)], "length": 30}
SEQUENCES = {
    # name: target position, en edges, rst_n edges, length
    "one_cycle_en": (45.5, [(1, 1), (2, 0)], [], 30),
    "en_dropped": (22.5, [(1, 1), (16, 0)], [], 30),
    "second_en_edge": (51.5, [(1, 1), (6, 0), (15, 1), (28, 0)], [], 30),
    "reset_mid_search": (12.5, [(1, 1), (20, 0), (23, 1), (48, 0)], [(18.75, 0), (21.75, 1)], 50),
}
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
    """Name, target position in steps below vref, en edges, rst_n edges and length of every case."""
    found = [(f"code_{code:02d}", code + 0.5, CALIBRATION["en"], [], CALIBRATION["length"])
             for code in ((k * ORDER_STRIDE) % 64 for k in range(64))]
    found += [(name, position, CALIBRATION["en"], [], CALIBRATION["length"]) for name, position in BEYOND.items()]
    found += [(name, *plan) for name, plan in SEQUENCES.items()]
    return found


def schedule(model, planned, supply=SUPPLY):
    """Cases and the PWL points of the input current, en and rst_n."""
    cases, current, en, rst_n = [], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    rst_n += [(POWER_ON_RESET * PERIOD, 0.0), (POWER_ON_RESET * PERIOD + EDGE, supply)]
    start = FIRST_START * PERIOD
    for name, position, en_edges, rst_edges, length in planned:
        amperes = current_at(model, position)
        current += [(start, current[-1][1]), (start + CURRENT_EDGE, amperes)]
        for points, edges in ((en, en_edges), (rst_n, rst_edges)):
            for at, high in edges:
                instant = start + at * PERIOD
                points += [(instant, points[-1][1]), (instant + EDGE, supply * high)]
        stop = start + length * PERIOD
        cases.append(Case(name, start, stop, amperes))
        start = stop
    return cases, current, en, rst_n


def pwl(points):
    pairs = [f"{t:.6e} {v:.6e}" for t, v in points]
    lines = [" ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4)]
    return "PWL(" + "\n+ ".join(lines) + ")"


def write_stimulus(path, model_parameters, current, en, rst_n, stop, supply):
    card = " ".join(f"{name}={value:.6g}" for name, value in model_parameters.items())
    path.write_text(
        f".param supply={supply} vref={VREF}\n"
        f".model chanmodel towpath_channel {card}\n"
        f"Iin 0 in {pwl(current)}\n"
        f"Ven en_source 0 {pwl(en)}\n"
        f"Vrst rst_source 0 {pwl(rst_n)}\n"
        f".tran {MAX_STEP:.6e} {stop:.6e}\n"
    )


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
    library = ROOT / "build" / "cosim" / "sar_cosim.so"
    if not library.exists():
        raise BenchError(f"{library} is missing (make cosim)")
    compile_model(folder)
    model = ChannelModel.from_parameters(parameters)
    cases, current, en, rst_n = schedule(model, planned, supply)
    write_setup(folder / "cases.json", supply, VREF, parameters, cases)
    write_stimulus(folder / "logic_stimulus.sp", parameters, current, en, rst_n, cases[-1].stop + PERIOD, supply)
    deck = (ROOT / "benches" / "logic.sp").read_text().replace("$ROOT", str(ROOT))
    extra = "".join(f" v({node})" for node in saved)
    deck = deck.replace(" v(done)\n", f" v(done){extra}\n")
    (folder / "logic.sp").write_text(deck)

    (folder / "logic.txt").unlink(missing_ok=True)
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
        "calibrations": len(outcomes),
        "sequence_cases": len(SEQUENCES),
    }


if __name__ == "__main__":
    try:
        figures = main()
    except (BenchError, FitError, LogicError, WaveformError, MeasureError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value}")
