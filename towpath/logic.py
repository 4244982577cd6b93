import json
import math
import re
import subprocess
from bisect import bisect_left, bisect_right
from dataclasses import dataclass
from pathlib import Path

from towpath.measure import MeasureError, crossings, value_at
from towpath.waveform import read


class LogicError(Exception):
    pass


CODE_BITS = ("v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)")
OUTPUTS = CODE_BITS + ("v(half)", "v(strobe)", "v(done)", "v(band_up)", "v(band_down)")
COLUMNS = ("v(clk)", "v(rst_n)", "v(en)", "v(track)") + OUTPUTS
SIGNALS = ("code", "half", "strobe", "done", "band_up", "band_down")
CODES = 64
LEVELS = 128            # of the 7-bit level {code, half}

# SEQUENCE OF ONE SEARCH
# Rising clock edges are counted from the first one after en rises, which is edge 1.
RESET_CODE = 0b100000
REQUEST_EDGE = 3        # two synchroniser flip-flops, then the edge detector
FIRST_TRIAL_EDGE = 13   # after the 10-cycle hold-off
STROBE_EDGES = (14, 16, 18, 20, 22, 24)
DONE_EDGE = 25
DONE_HELD = 2           # edges after done that a case must still cover

# TRACKING
VOTE = 4                # equal decisions in a row that move the level one step

# SAMPLING
SAMPLE_DELAY = 40e-9    # s after a rising clock edge
RESET_SETTLE = 20e-9    # s after rst_n falls
EDGE_GUARD = 10e-9      # s, least distance of an input edge from a clock edge or a sample
LOGIC_BAND = 0.2        # of the supply, about each rail
PERIOD_SPREAD = 0.01    # allowed spread of the clock period
TIE_MARGIN = 0.1        # of a step, least distance of the output from the reference at a decision
SETTLE = 40e-9          # s of constant input current before each decision
STEADY = 1e-12          # A, largest change that still counts as constant current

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


class InputCurrent:
    """The input current's PWL as the deck drives it, held at its end points."""

    def __init__(self, points):
        self.times = [t for t, _ in points]
        self.values = [a for _, a in points]

    def at(self, instant):
        index = bisect_right(self.times, instant)
        if index == 0:
            return self.values[0]
        if index == len(self.times):
            return self.values[-1]
        t0, t1 = self.times[index - 1], self.times[index]
        a0, a1 = self.values[index - 1], self.values[index]
        return a0 if t1 == t0 else a0 + (a1 - a0) * (instant - t0) / (t1 - t0)

    def steady(self, start, stop):
        """True when the current does not change from start to stop."""
        first = self.at(start)
        inner = self.times[bisect_right(self.times, start):bisect_left(self.times, stop)]
        return all(abs(self.at(t) - first) <= STEADY for t in inner + [stop])


# CASES

@dataclass(frozen=True)
class Case:
    name: str
    start: float        # s
    stop: float         # s
    current: float      # A, DC into the model's input at the case's start


@dataclass(frozen=True)
class Setup:
    supply: float
    vref: float
    delta: float        # V, reference offset of each band side
    model: ChannelModel
    cases: tuple
    current: InputCurrent


def write_setup(path, supply, vref, delta, parameters, cases, current):
    record = {
        "supply": supply,
        "vref": vref,
        "delta": delta,
        "model": parameters,
        "cases": [{"name": c.name, "start": c.start, "stop": c.stop, "current": c.current} for c in cases],
        "input": [[t, a] for t, a in current],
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
        supply, vref, delta, parameters = (float(record["supply"]), float(record["vref"]), float(record["delta"]),
                                           record["model"])
        points = [(float(t), float(a)) for t, a in record["input"]]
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
    if not points or any(b[0] < a[0] for a, b in zip(points, points[1:])):
        raise LogicError(f"{path}: the input current's points are missing or out of time order")
    if not delta > 0:
        raise LogicError(f"{path}: the dead band's delta must be positive")
    return Setup(supply, vref, delta, ChannelModel.from_parameters(parameters), cases, InputCurrent(points))


# DECODING

@dataclass(frozen=True)
class State:
    code: int
    half: int
    strobe: int
    done: int
    band_up: int
    band_down: int


@dataclass
class Trace:
    waveform: object
    supply: float
    edges: list         # rising clock edges, s
    en_rises: list      # s
    resets: list        # (falling, rising) of rst_n, s; rising is inf for a reset held to the end
    inputs: dict        # crossings of en and track, s, by name and direction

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

    inputs = {(name, direction): crossings(t, waveform[f"v({name})"], threshold, sign)
              for name in ("en", "track") for direction, sign in (("rising", 1), ("falling", -1))}
    return Trace(waveform, supply, edges, inputs[("en", "rising")], resets, inputs)


# EXPECTED BEHAVIOUR

class Expected:
    """The search and the tracking as the specification states them, one rising clock edge at a time.

    Code, half and done start unknown (None) until a request or a reset sets them; strobe and the band
    outputs start low, since a case begins idle with track low.
    """

    def __init__(self):
        self.en_meta = self.en_sync = self.en_last = 0
        self.track_meta = self.track_sync = 0
        self.code = self.half = self.done = None
        self.strobe = self.band_up = self.band_down = 0
        self.search = None  # edges since en rose, from REQUEST_EDGE, while a search runs
        self.run = 0        # equal decisions in a row
        self.run_above = None
        self.since_done = None  # edges since done rose

    def reset(self):
        self.__init__()
        self.code, self.half, self.done = RESET_CODE, 0, 0

    def state(self):
        return State(self.code, self.half, self.strobe, self.done, self.band_up, self.band_down)

    def synchronise(self, en, track):
        request = self.en_sync and not self.en_last
        tracking = self.track_sync
        self.en_meta, self.en_sync, self.en_last = en, self.en_meta, self.en_sync
        self.track_meta, self.track_sync = track, self.track_meta
        return request, tracking

    def clock(self, en, track, decide):
        """One rising edge; decide(code, half, side) says whether out lies above the reference moved by side."""
        request, tracking = self.synchronise(en, track)
        if self.since_done is not None:
            self.since_done += 1
        if self.search is not None:
            self.search_edge(decide)
        elif request:
            self.search = REQUEST_EDGE
            self.code, self.half, self.done = RESET_CODE, 0, 0
            self.strobe = self.band_up = self.band_down = 0
            self.run, self.since_done = 0, None
        elif tracking and self.done is None:
            raise LogicError("track is high while the state is unknown (no request or reset yet)")
        elif not (tracking and self.done):
            self.strobe = self.band_up = self.band_down = 0
            self.run = 0
        elif not (self.band_up or self.band_down):
            self.band_up = 1
        elif not self.strobe:
            self.strobe = 1
        else:
            self.strobe = 0
            above = decide(self.code, self.half, 1 if self.band_up else -1)
            self.band_up, self.band_down = self.band_down, self.band_up
            self.run = self.run + 1 if self.run and above == self.run_above else 1
            self.run_above = above
            if self.run == VOTE:
                self.run = 0
                level = 2 * self.code + self.half + (-1 if above else 1)
                level = min(max(level, 0), LEVELS - 1)
                self.code, self.half = level >> 1, level & 1

    def search_edge(self, decide):
        self.search += 1
        if self.search in STROBE_EDGES:
            self.strobe = 1
        elif self.search - 1 in STROBE_EDGES:
            self.strobe = 0
            trial = 5 - STROBE_EDGES.index(self.search - 1)
            if decide(self.code, 0, 0):
                self.code &= ~(1 << trial)
            if trial:
                self.code |= 1 << (trial - 1)
            if self.search == DONE_EDGE:
                self.half = self.done = 1
                self.search = None
                self.since_done = 0


# CHECKING

@dataclass
class Outcome:
    name: str
    code: int           # target code of the case's first search
    problems: list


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


def check_case(trace, setup, case):
    resets = [reset for reset in trace.resets if case.start <= reset[0] < case.stop]
    requests_from = resets[-1][1] if resets else case.start
    for fall, release in resets:
        if fall > trace.waveform.time[0]:
            guard(fall, trace, "rst_n falling", case, samples=True)
        if release < case.stop:
            guard(release, trace, "rst_n rising", case, samples=True)
    for (name, direction), instants in trace.inputs.items():
        for instant in instants:
            if case.start <= instant < case.stop:
                guard(instant, trace, f"{name} {direction}", case)

    if not any(requests_from <= rise < case.stop for rise in trace.en_rises):
        raise LogicError(
            f"case {case.name}: en never rises between {requests_from * 1e9:.1f} and {case.stop * 1e9:.1f} ns"
        )
    first = bisect_right(trace.edges, min(rise for rise in trace.en_rises if rise >= case.start))

    def decide(instant, code, half, side):
        if not setup.current.steady(instant - SETTLE, instant):
            raise LogicError(
                f"the input current changes within {SETTLE * 1e9:g} ns before the decision at {instant * 1e9:.1f} ns"
            )
        out = setup.model.baseline(code, half, setup.current.at(instant))
        reference = setup.vref + side * setup.delta
        margin = abs(out - reference) / setup.model.step
        if margin < TIE_MARGIN:
            raise LogicError(
                f"the decision at {instant * 1e9:.1f} ns sits {margin:.3g} steps from its reference, too close to decide"
            )
        return out > reference

    def compare(expected, seen, where):
        for signal in SIGNALS:
            value = getattr(expected, signal)
            if value is not None and getattr(seen, signal) != value and signal not in problems:
                problems[signal] = (
                    f"{signal} read {show(signal, getattr(seen, signal))} {where}, expected {show(signal, value)}"
                )

    # The synchronisers see the edges before the case; its outputs are checked from its start
    inside = [k for k, edge in enumerate(trace.edges) if case.start <= edge < case.stop]
    if not inside:
        raise LogicError(f"case {case.name}: no clock edge in its window")
    expected = Expected()
    for k in range(max(0, inside[0] - 3), inside[0]):
        if trace.level("v(rst_n)", trace.edges[k]):
            expected.synchronise(trace.level("v(en)", trace.edges[k]), trace.level("v(track)", trace.edges[k]))
        else:
            expected.synchronise(0, 0)

    # Events in time order: rising clock edges, and rst_n falling, which acts at once
    problems = {}
    events = sorted([(trace.edges[k], k) for k in inside] + [(fall, None) for fall, _ in resets])
    for instant, k in events:
        if k is None:
            expected.reset()
            sample = max(instant, trace.waveform.time[0]) + RESET_SETTLE
            compare(expected.state(), trace.state(sample), f"{RESET_SETTLE * 1e9:g} ns after rst_n fell")
            continue
        if not trace.level("v(rst_n)", instant):
            expected.reset()
        else:
            en, track = trace.level("v(en)", instant), trace.level("v(track)", instant)
            try:
                expected.clock(en, track, lambda code, half, side: decide(instant, code, half, side))
            except LogicError as error:
                raise LogicError(f"case {case.name}: {error}") from None
        # A reset between the edge and its sample is checked on its own
        if instant + SAMPLE_DELAY < case.stop and not any(instant < fall < instant + SAMPLE_DELAY for fall, _ in resets):
            compare(expected.state(), trace.state(instant + SAMPLE_DELAY), f"after edge {k - first + 1} from en rising")

    if expected.search is not None or expected.since_done is None or expected.since_done < DONE_HELD:
        raise LogicError(f"case {case.name}: its window ends before done has been held for {DONE_HELD} cycles")
    target = target_code(setup.model, setup.vref, case.current)
    return Outcome(case.name, target, [problems[s] for s in SIGNALS if s in problems])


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
        outcomes.append(check_case(trace, setup, case))
    return outcomes


def summary(outcomes):
    """Target codes exercised, within 0 to 63, and the number of failing cases."""
    return len({outcome.code for outcome in outcomes}), sum(1 for outcome in outcomes if outcome.problems)


# TRACKING RECORDS

def level_series(trace, start, stop):
    """7-bit level read after every rising clock edge whose sample lies from start to stop."""
    instants = [edge + SAMPLE_DELAY for edge in trace.edges if start <= edge + SAMPLE_DELAY < stop]
    if not instants:
        raise LogicError(f"no clock edge between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    return [2 * state.code + state.half for state in map(trace.state, instants)]


def level_changes(series):
    """Changes of the level from one edge to the next, and those of more than one step (jumps)."""
    moves = [abs(b - a) for a, b in zip(series, series[1:]) if a != b]
    return len(moves), sum(1 for move in moves if move > 1)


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
