import cmath
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from towpath.measure import MeasureError, worst
from towpath.waveform import WaveformError, read


class FitError(Exception):
    pass


SOURCE = Path(__file__).resolve().parent.parent / "models" / "towpath_channel.va"


def compile_model(folder):
    """Compiles the model with OpenVAF into folder, with its log beside it, and returns the .osdi file."""
    folder = Path(folder)
    target = folder / "towpath_channel.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.exists():
        raise FitError(f"openvaf failed on {SOURCE}, see {folder / 'openvaf.log'}")
    return target


# Exponent of the output limit in the model, which must match models/towpath_channel.va
LIMIT_ORDER = 16


# RESPONSE OF THE MODEL

@dataclass
class Response:
    tz: float    # ohm
    fn: float    # Hz
    zeta: float
    fp: float    # Hz
    delay: float = 0.0  # s, excess delay of the data, which the model leaves out
    error: float = 0.0  # rms misfit over the sweep, as a fraction of tz

    def at(self, frequency):
        s = 2j * math.pi * frequency
        wn = 2 * math.pi * self.fn
        wp = 2 * math.pi * self.fp
        return self.tz / ((s / wn) ** 2 + 2 * self.zeta * s / wn + 1) / (1 + s / wp)

    def shape(self, frequency):
        """Squared magnitude of the response relative to its DC value."""
        return abs(self.at(frequency) / self.tz) ** 2


def limited(step, swing):
    """Output step of the model for a small-signal step, with the output limit at swing."""
    ratio = step / swing
    return step / (1 + ratio**LIMIT_ORDER) ** (1 / LIMIT_ORDER)


# LINEAR ALGEBRA

def solve(matrix, vector):
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda i: abs(rows[i][column]))
        if rows[pivot][column] == 0:
            raise FitError("singular system in the fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for i in range(column + 1, size):
            factor = rows[i][column] / rows[column][column]
            for j in range(column, size + 1):
                rows[i][j] -= factor * rows[column][j]
    solution = [0.0] * size
    for i in reversed(range(size)):
        known = sum(rows[i][j] * solution[j] for j in range(i + 1, size))
        solution[i] = (rows[i][size] - known) / rows[i][i]
    return solution


def fit_line(xs, ys):
    """Least-squares intercept and slope."""
    if len(xs) != len(ys):
        raise FitError(f"{len(xs)} abscissae against {len(ys)} values")
    if len(set(xs)) < 2:
        raise FitError("a line needs at least two distinct points")
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


def line_deviation(xs, ys, intercept, slope):
    """Index and value of the largest departure from the line."""
    try:
        return worst([y - (intercept + slope * x) for x, y in zip(xs, ys, strict=True)])
    except (MeasureError, ValueError) as error:
        raise FitError(f"no deviation from the line: {error}") from None


# COMPLEX RESPONSE FIT

def phase_crossing(frequencies, values, degrees):
    """First frequency at which the unwrapped phase falls through degrees."""
    previous = cmath.phase(values[0])
    unwrapped = [previous]
    for value in values[1:]:
        phase = cmath.phase(value)
        while phase - previous > math.pi:
            phase -= 2 * math.pi
        while phase - previous < -math.pi:
            phase += 2 * math.pi
        unwrapped.append(phase)
        previous = phase
    target = math.radians(degrees)
    for i in range(1, len(frequencies)):
        if unwrapped[i - 1] > target >= unwrapped[i]:
            share = (unwrapped[i - 1] - target) / (unwrapped[i - 1] - unwrapped[i])
            return math.exp(math.log(frequencies[i - 1]) + share * math.log(frequencies[i] / frequencies[i - 1]))
    return None


def _misfit(parameters, frequencies, values, tz):
    fn, zeta, fp = (math.exp(p) for p in parameters[:3])
    delay = parameters[3] * 1e-9
    model = Response(tz, fn, zeta, fp)
    residuals = []
    for frequency, value in zip(frequencies, values):
        delayed = model.at(frequency) * cmath.exp(-2j * math.pi * frequency * delay)
        difference = (delayed - value) / tz
        residuals += [difference.real, difference.imag]
    return residuals


def _levenberg_marquardt(start, frequencies, values, tz, iterations=300):
    parameters = list(start)
    residuals = _misfit(parameters, frequencies, values, tz)
    cost = sum(r * r for r in residuals)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = []
        for k in range(len(parameters)):
            step = 1e-6
            upper = parameters[:k] + [parameters[k] + step] + parameters[k + 1:]
            lower = parameters[:k] + [parameters[k] - step] + parameters[k + 1:]
            high = _misfit(upper, frequencies, values, tz)
            low = _misfit(lower, frequencies, values, tz)
            jacobian.append([(h - l) / (2 * step) for h, l in zip(high, low)])
        normal = [[sum(a * b for a, b in zip(row, other)) for other in jacobian] for row in jacobian]
        gradient = [sum(a * r for a, r in zip(row, residuals)) for row in jacobian]
        floor = 1e-12 * max(normal[k][k] for k in range(len(parameters)))

        improved = False
        while damping < 1e12:
            damped = [
                [normal[i][j] + (damping * normal[i][i] + floor if i == j else 0.0) for j in range(len(parameters))]
                for i in range(len(parameters))
            ]
            change = solve(damped, [-g for g in gradient])
            trial = [p + c for p, c in zip(parameters, change)]
            # Keep the trial inside a range where the exponentials stay finite
            if all(abs(t) < 60 for t in trial[:3]):
                trial_residuals = _misfit(trial, frequencies, values, tz)
                trial_cost = sum(r * r for r in trial_residuals)
                if trial_cost < cost:
                    improved = True
                    break
            damping *= 4
        if not improved:
            break
        # Stop once the cost no longer falls, or the model meets the data within a part per million
        converged = cost - trial_cost < 1e-12 * cost or trial_cost < 1e-12 * len(frequencies)
        parameters, residuals, cost = trial, trial_residuals, trial_cost
        damping = max(damping / 3, 1e-9)
        if converged:
            break
    return parameters, cost


def fit_response(frequencies, values):
    """Transimpedance, pole pair and post-amplifier pole from a complex response.

    tz is the response at the lowest frequency, and the poles are fitted by least squares. The
    core's poles above the model's three add phase, which the fit takes up as a delay that the
    model leaves out. Without it the fit lowers fp to make up that phase, and the model's step
    rises up to 15 % slower than the core's small-signal step.
    """
    if len(frequencies) != len(values) or len(frequencies) < 8:
        raise FitError(f"{len(values)} points of response, the fit needs at least 8")
    if any(not math.isfinite(abs(v)) for v in values):
        raise FitError("response holds a value that is not finite")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise FitError("frequencies must be positive and rising")

    low = values[0]
    if low.real <= 0 or abs(low.imag) > abs(low.real):
        raise FitError(
            f"response at {frequencies[0]:.3g} Hz is {low.real:.4g}{low.imag:+.4g}j ohm; "
            "the output must rise with the input current"
        )
    tz = abs(low)
    quarter = phase_crossing(frequencies, values, -90)
    if quarter is None:
        raise FitError("phase never reaches -90 degrees, the sweep does not cover the pole pair")

    best = None
    for fn_ratio in (1.0, 1.5):
        for zeta in (0.5, 0.8):
            for fp_ratio in (3.0, 10.0):
                start = [math.log(fn_ratio * quarter), math.log(zeta), math.log(fp_ratio * quarter), 0.0]
                parameters, cost = _levenberg_marquardt(start, frequencies, values, tz)
                if best is None or cost < best[1]:
                    best = (parameters, cost)
    parameters, cost = best
    fn, zeta, fp = (math.exp(p) for p in parameters[:3])
    return Response(tz, fn, zeta, fp, parameters[3] * 1e-9, math.sqrt(cost / len(values)))


# NOISE

def band_integrals(response, start, stop, per_decade=200):
    """Integrals of the response shape, and of the shape over frequency, from start to stop."""
    count = max(2, int(per_decade * math.log10(stop / start)) + 1)
    ratio = math.log(stop / start) / (count - 1)
    frequencies = [start * math.exp(i * ratio) for i in range(count)]
    # Trapezoids in log frequency: the integrand picks up a factor f
    white_terms = [response.shape(f) * f for f in frequencies]
    flicker_terms = [response.shape(f) for f in frequencies]
    white = sum((a + b) / 2 * ratio for a, b in zip(white_terms, white_terms[1:]))
    flicker = sum((a + b) / 2 * ratio for a, b in zip(flicker_terms, flicker_terms[1:]))
    return white, flicker


@dataclass
class Noise:
    white: float    # V^2/Hz at the output, low frequency
    flicker: float  # V^2, density times frequency


def fit_noise(response, frequencies, densities, total):
    """White and flicker output densities whose integral over the spectrum's span matches total (V rms).

    The model's density at the lowest frequency equals the core's as well, unless that would
    make one of the two negative; then the integral alone is matched.
    """
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise FitError("noise spectrum holds fewer than two points")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise FitError("noise frequencies must be positive and rising")
    if not (total > 0 and math.isfinite(total)):
        raise FitError(f"integrated noise {total:.4g} V is not a positive number")
    if any(not (d >= 0 and math.isfinite(d)) for d in densities):
        raise FitError("noise density holds a negative or non-finite value")

    lowest = frequencies[0]
    white_integral, flicker_integral = band_integrals(response, lowest, frequencies[-1])
    shape = response.shape(lowest)
    power = total**2
    density = densities[0] ** 2

    determinant = white_integral * shape / lowest - flicker_integral * shape
    white = (power * shape / lowest - flicker_integral * density) / determinant
    flicker = (white_integral * density - power * shape) / determinant
    if flicker < 0:
        return Noise(power / white_integral, 0.0)
    if white < 0:
        return Noise(0.0, power / flicker_integral)
    return Noise(white, flicker)


def model_noise_rms(response, noise, start, stop):
    white_integral, flicker_integral = band_integrals(response, start, stop)
    return math.sqrt(noise.white * white_integral + noise.flicker * flicker_integral)


# OUTPUT LIMIT

def fit_swing(currents, outputs, tz):
    """Output limit of the model that best fits a DC transfer starting at zero input current."""
    if len(currents) != len(outputs) or len(currents) < 3:
        raise FitError("DC transfer holds fewer than three points")
    if currents[0] != 0:
        raise FitError(f"DC transfer starts at {currents[0]:.4g} A, not at zero input current")
    steps = [y - outputs[0] for y in outputs]
    if steps[-1] <= 0:
        raise FitError("output falls as the input current rises")

    def misfit(swing):
        return sum((limited(tz * i, swing) - s) ** 2 for i, s in zip(currents, steps))

    # Golden section in log swing, from a tenth of the largest step to ten times the linear reach
    low = math.log(0.1 * max(steps))
    high = math.log(10 * tz * max(currents))
    golden = (math.sqrt(5) - 1) / 2
    a = high - golden * (high - low)
    b = low + golden * (high - low)
    cost_a, cost_b = misfit(math.exp(a)), misfit(math.exp(b))
    while high - low > 1e-7:
        if cost_a < cost_b:
            high, b, cost_b = b, a, cost_a
            a = high - golden * (high - low)
            cost_a = misfit(math.exp(a))
        else:
            low, a, cost_a = a, b, cost_b
            b = low + golden * (high - low)
            cost_b = misfit(math.exp(b))
    swing = math.exp((low + high) / 2)
    return swing, math.sqrt(misfit(swing) / len(steps))


# BASELINE

@dataclass
class Baseline:
    offset: float     # V, code 0, half off
    step: float       # V per code
    half_step: float  # V


def baseline(slope, intercept, dac_offset, dac_step, dac_half):
    """Baseline of the model from the core's DC transfer from tia_out and the DAC's line."""
    if slope <= 0:
        raise FitError(f"out moves by {slope:.4g} V/A with the current into tia_out; it must rise")
    if dac_step <= 0:
        raise FitError(f"DAC step of {dac_step:.4g} A; the current must rise with the code")
    return Baseline(intercept + slope * dac_offset, slope * dac_step, slope * dac_half)


# LOADS

def shunt_capacitance(admittance, frequency):
    if admittance.imag <= 0:
        raise FitError(f"admittance {admittance:.4g} S at {frequency:.3g} Hz is not capacitive")
    return admittance.imag / (2 * math.pi * frequency)


def series_load(admittance, frequency):
    """Resistance and capacitance of a series RC with the given admittance."""
    if admittance == 0:
        raise FitError("open input, no admittance")
    impedance = 1 / admittance
    if impedance.imag >= 0 or impedance.real < 0:
        raise FitError(f"impedance {impedance:.4g} ohm at {frequency:.3g} Hz is not a series RC")
    return impedance.real, -1 / (2 * math.pi * frequency * impedance.imag)


# SIMULATION RESULTS

VALUE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$")
TROUBLE = re.compile(r"error|failed|abort|not available|too small|singular|no convergence", re.IGNORECASE)


def read_log(path, required=()):
    """'name = number' lines of an ngspice log, after checking that nothing went wrong."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise FitError(f"{path}: no such log") from None
    if not text.strip():
        raise FitError(f"{path}: empty log")
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if TROUBLE.search(line):
            raise FitError(f"{path}: line {number}: {line.strip()[:120]}")
        match = VALUE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise FitError(f"{path}: line {number}: {match.group(1)} is not a number") from None
            if not math.isfinite(value):
                raise FitError(f"{path}: line {number}: {match.group(1)} is not finite")
            values[match.group(1).lower()] = value
    missing = [name for name in required if name.lower() not in values]
    if missing:
        raise FitError(f"{path}: no value printed for {' '.join(missing)}")
    return values


def read_sweep(path, columns, scale):
    try:
        waveform = read(path, required=columns, scale=scale)
    except WaveformError as error:
        raise FitError(str(error)) from None
    return waveform.time, [waveform[name] for name in columns]


def read_response(path):
    frequencies, (real, imaginary) = read_sweep(path, ("real(h)", "imag(h)"), "frequency")
    return frequencies, [complex(a, b) for a, b in zip(real, imaginary)]
