import json
import math
import re
import subprocess
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

from towpath.measure import MeasureError, crossings, value_at
from towpath.waveform import read


class LogicError(Exception):
    pass


CODE_BITS = ("v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)")
OUTPUTS = CODE_BITS + ("v(half)", "v(strobe)", "v(done)")
COLUMNS = ("v(clk)", "v(rst_n)", "v(en)") + OUTPUTS
CODES = 64

# SEQUENCE OF ONE SEARCH
# Rising clock edges are counted from the first one after en rises, which is edge 1.
RESET_CODE = 0b100000
REQUEST_EDGE = 3        # two synchroniser flip-flops, then the edge detector
FIRST_TRIAL_EDGE = 13   # after the 10-cycle hold-off
STROBE_EDGES = (14, 16, 18, 20, 22, 24)
DONE_EDGE = 25
DONE_HELD = 2           # edges after done that a case must still cover

# SAMPLING
SAMPLE_DELAY = 40e-9    # s after a rising clock edge
RESET_SETTLE = 20e-9    # s after rst_n falls
EDGE_GUARD = 10e-9      # s, least distance of an en or rst_n edge from a clock edge or a sample
LOGIC_BAND = 0.2        # of the supply, about each rail
PERIOD_SPREAD = 0.01    # allowed spread of the clock period
TIE_MARGIN = 0.1        # of a step, least distance of a case from a decision level

# The model's output limit has a shape of its own, so the expected codes hold only well below it
LIMIT_SHARE = 0.1       # largest input term, as a share of swing


# CHANNEL MODEL

@dataclass(frozen=True)
class ChannelModel:
    offset: float                   # V, output at code 0, half off, no input current
    step: float                     # V per code
    half_step: float                # V, half cell
    tz: float                       # ohm
    swing: float = math.inf         # V, output step where the model's output limit acts

    @classmethod
    def from_parameters(cls, parameters):
        names = ["offset", "step", "half_step", "tz"] + ["swing"] * ("swing" in parameters)
        try:
            return cls(**{name: float(parameters[name]) for name in names})
        except KeyError as error:
            raise LogicError(f"model parameters lack {error.args[0]}") from None
        except (TypeError, ValueError):
            raise LogicError("model parameters must be numbers") from None

    def baseline(self, code, half, current):
        """DC output of the model at a code, the half cell and a DC input current, below the output limit."""
        if abs(self.tz * current) > LIMIT_SHARE * self.swing:
            raise LogicError(
                f"an input current of {current * 1e6:.4g} uA reaches the model's output limit (swing {self.swing:g} V)"
            )
        return self.offset + self.step * code + self.half_step * half + self.tz * current

    def current_for(self, level):
        """DC input current that puts the output at level with code 0 and the half cell off."""
        current = (level - self.offset) / self.tz
        self.baseline(0, 0, current)
        return current


def target_code(model, vref, current):
    """Highest code whose baseline, half cell off, does not exceed vref, or 0 if none does."""
    return max((code for code in range(CODES) if model.baseline(code, 0, current) <= vref), default=0)


def level_margin(model, vref, current):
    """Distance of the output, half cell off, from the nearest decision level, in steps."""
    return min(abs(model.baseline(code, 0, current) - vref) for code in range(CODES)) / model.step


# CASES

@dataclass(frozen=True)
class Case:
    name: str
    start: float        # s
    stop: float         # s
    current: float      # A, DC into the model's input


@dataclass(frozen=True)
class Setup:
    supply: float
    vref: float
    model: ChannelModel
    cases: tuple


def write_setup(path, supply, vref, parameters, cases):
    record = {
        "supply": supply,
        "vref": vref,
        "model": parameters,
        "cases": [{"name": c.name, "start": c.start, "stop": c.stop, "current": c.current} for c in cases],
    }
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def read_setup(path):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise LogicError(f"{path}: no such case list") from None
    except json.JSONDecodeError as error:
        raise LogicError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    try:
        cases = tuple(
            Case(str(entry["name"]), float(entry["start"]), float(entry["stop"]), float(entry["current"]))
            for entry in record["cases"]
        )
        supply, vref, parameters = float(record["supply"]), float(record["vref"]), record["model"]
    except (KeyError, TypeError, ValueError) as error:
        raise LogicError(f"{path}: malformed case list ({error})") from None
    if not cases:
        raise LogicError(f"{path}: no cases")
    names = [case.name for case in cases]
    if len(set(names)) != len(names):
        raise LogicError(f"{path}: repeated case name")
    for case in cases:
        if not case.start < case.stop:
            raise LogicError(f"{path}: case {case.name} ends before it starts")
    return Setup(supply, vref, ChannelModel.from_parameters(parameters), cases)


# DECODING

@dataclass(frozen=True)
class State:
    code: int
    half: int
    strobe: int
    done: int


@dataclass
class Trace:
    waveform: object
    supply: float
    edges: list         # rising clock edges, s
    en_rises: list      # s
    resets: list        # (falling, rising) of rst_n, s; rising is inf for a reset held to the end

    def level(self, name, instant):
        try:
            value = value_at(self.waveform.time, self.waveform[name], instant)
        except MeasureError as error:
            raise LogicError(f"{name}: {error}") from None
        if value < LOGIC_BAND * self.supply:
            return 0
        if value > (1 - LOGIC_BAND) * self.supply:
            return 1
        raise LogicError(f"{name} is {value:.3g} V at {instant * 1e9:.1f} ns, between logic levels")

    def state(self, instant):
        bits = [self.level(name, instant) for name in OUTPUTS]
        code = 0
        for bit in bits[:6]:
            code = 2 * code + bit
        return State(code, *bits[6:])


def decode(waveform, supply):
    t = waveform.time
    threshold = supply / 2

    edges = crossings(t, waveform["v(clk)"], threshold, 1)
    if len(edges) < DONE_EDGE:
        raise LogicError(f"only {len(edges)} rising clock edges in the record")
    periods = sorted(b - a for a, b in zip(edges, edges[1:]))
    period = periods[len(periods) // 2]
    if periods[0] < (1 - PERIOD_SPREAD) * period or periods[-1] > (1 + PERIOD_SPREAD) * period:
        raise LogicError(f"clock period varies from {periods[0] * 1e9:.4g} to {periods[-1] * 1e9:.4g} ns")
    if SAMPLE_DELAY > period - EDGE_GUARD:
        raise LogicError(f"clock period of {period * 1e9:.4g} ns leaves no room to sample the outputs")

    rst_n = waveform["v(rst_n)"]
    falls = crossings(t, rst_n, threshold, -1)
    rises = crossings(t, rst_n, threshold, 1)
    if rst_n[0] < threshold:
        falls.insert(0, t[0])
    resets = []
    for fall in falls:
        release = [rise for rise in rises if rise > fall]
        resets.append((fall, release[0] if release else math.inf))

    en_rises = crossings(t, waveform["v(en)"], threshold, 1)
    return Trace(waveform, supply, edges, en_rises, resets)


# CHECKING

@dataclass
class Outcome:
    name: str
    code: int           # target code of the case
    problems: list


def expected_state(rel, target, after_reset):
    """Outputs after the rel-th rising edge counted from en's rise; None where anything goes."""
    if rel < REQUEST_EDGE:
        return State(RESET_CODE, 0, 0, 0) if after_reset else State(None, None, 0, None)
    if rel < FIRST_TRIAL_EDGE:
        return State(RESET_CODE, 0, 0, 0)
    if rel < DONE_EDGE:
        # Bits above the trial bit are decided, the trial bit is set and those below are clear
        trial = 5 - (rel - FIRST_TRIAL_EDGE) // 2
        code = (target >> (trial + 1) << (trial + 1)) | (1 << trial)
        return State(code, 0, int(rel in STROBE_EDGES), 0)
    return State(target, 1, 0, 1)


def guard(instant, trace, what, case, samples=False):
    """Refuse an input edge so near a clock edge, or an output sample, that the cycle it acts in is unclear."""
    near = [edge for edge in trace.edges if abs(edge - instant) < EDGE_GUARD]
    if samples:
        near += [edge for edge in trace.edges if abs(edge + SAMPLE_DELAY - instant) < EDGE_GUARD]
    if near:
        raise LogicError(
            f"case {case.name}: {what} at {instant * 1e9:.1f} ns lies within {EDGE_GUARD * 1e9:g} ns "
            f"of a clock edge{' or an output sample' if samples else ''}"
        )


def show(signal, value):
    return format(value, "06b") if signal == "code" else str(value)


def check_case(trace, case, target):
    resets = [reset for reset in trace.resets if case.start <= reset[0] < case.stop]
    checked_from = resets[-1][0] if resets else case.start
    requests_from = resets[-1][1] if resets else case.start
    for fall, release in resets:
        if fall > trace.waveform.time[0]:
            guard(fall, trace, "rst_n falling", case, samples=True)
        if release < case.stop:
            guard(release, trace, "rst_n rising", case, samples=True)

    requests = [rise for rise in trace.en_rises if requests_from <= rise < case.stop]
    if not requests:
        raise LogicError(
            f"case {case.name}: en never rises between {requests_from * 1e9:.1f} and {case.stop * 1e9:.1f} ns"
        )
    request = requests[0]
    for rise in requests:
        guard(rise, trace, "en rising", case)

    first = bisect_right(trace.edges, request)
    sampled = [k for k, edge in enumerate(trace.edges) if checked_from <= edge + SAMPLE_DELAY < case.stop]
    due = first + DONE_EDGE - 1 + DONE_HELD
    if not sampled or sampled[-1] < due:
        raise LogicError(f"case {case.name}: its window ends before done has been held for {DONE_HELD} cycles")

    # First mismatch of each output
    problems = {}
    for fall, _ in resets:
        instant = max(fall, trace.waveform.time[0]) + RESET_SETTLE
        seen = trace.state(instant)
        for signal, value in vars(State(RESET_CODE, 0, 0, 0)).items():
            if getattr(seen, signal) != value and signal not in problems:
                problems[signal] = (
                    f"{signal} read {show(signal, getattr(seen, signal))} {RESET_SETTLE * 1e9:g} ns after rst_n fell, "
                    f"expected {show(signal, value)}"
                )
    for k in sampled:
        rel = k - first + 1
        seen = trace.state(trace.edges[k] + SAMPLE_DELAY)
        for signal, value in vars(expected_state(rel, target, bool(resets))).items():
            if value is not None and getattr(seen, signal) != value and signal not in problems:
                problems[signal] = (
                    f"{signal} read {show(signal, getattr(seen, signal))} after edge {rel} from en rising, "
                    f"expected {show(signal, value)}"
                )
    return Outcome(case.name, target, [problems[s] for s in ("code", "half", "strobe", "done") if s in problems])


def evaluate(folder):
    """Outcome of every case that a run of the logic bench left in folder."""
    folder = Path(folder)
    setup = read_setup(folder / "cases.json")
    waveform = read(folder / "logic.txt", required=COLUMNS)
    last = max(case.stop for case in setup.cases)
    if waveform.time[-1] < last:
        raise LogicError(
            f"record ends at {waveform.time[-1] * 1e9:.1f} ns, before the last case at {last * 1e9:.1f} ns"
        )

    trace = decode(waveform, setup.supply)
    outcomes = []
    for case in setup.cases:
        margin = level_margin(setup.model, setup.vref, case.current)
        if margin < TIE_MARGIN:
            raise LogicError(f"case {case.name} sits {margin:.3g} steps from a decision level, too close to decide")
        outcomes.append(check_case(trace, case, target_code(setup.model, setup.vref, case.current)))
    return outcomes


def summary(outcomes):
    """Target codes exercised, within 0 to 63, and the number of failing cases."""
    return len({outcome.code for outcome in outcomes}), sum(1 for outcome in outcomes if outcome.problems)


# RESET TEST IN ICARUS

RESET_FIGURE = re.compile(r"^reset_unknowns = (\d+)$", re.M)


def reset_unknowns(sources, testbench, folder, top="reset_tb"):
    """Run the Icarus reset test; the unknown output bits that it counted, and its log."""
    folder = Path(folder)
    program = folder / "reset_tb.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(program), *map(str, sources), str(testbench)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed: {(compiled.stderr or compiled.stdout).strip()[:400]}")
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    if ran.returncode != 0:
        raise LogicError(f"vvp failed: {(ran.stderr or ran.stdout).strip()[:400]}")
    found = RESET_FIGURE.findall(ran.stdout)
    if len(found) != 1:
        raise LogicError("the reset test printed no single reset_unknowns figure")
    return int(found[0]), ran.stdout
