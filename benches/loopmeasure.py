"""Edge times, phase error, quantization phase and the closed-loop figures."""

import math
import re

import numpy


class MeasureError(ValueError):
    pass


# reading ngspice output

def read_table(path, columns):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as table:
            header = table.readline().split()
            rows = [line.split() for line in table if line.strip()]
    except OSError as problem:
        raise MeasureError(f"{path}: {problem}") from problem
    names = [name.lower() for name in header]
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: ragged rows")
    try:
        data = numpy.array(rows, dtype=float)
    except ValueError as problem:
        raise MeasureError(f"{path}: garbled number") from problem
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    result = {}
    for column in columns:
        if column.lower() not in names:
            raise MeasureError(f"{path}: no column {column}")
        result[column] = data[:, names.index(column.lower())]
    return result


def read_state(path):
    """Node voltages at the last point of an ngspice ascii raw file, {node: volts}."""
    try:
        with open(path) as raw:
            lines = raw.read().splitlines()
    except OSError as problem:
        raise MeasureError(f"{path}: {problem}") from problem
    header = {}
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            first = index + 1
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{path}: no variable list")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as problem:
        raise MeasureError(f"{path}: no variable or point count") from problem
    if header.get("Flags") != "real" or count < 2 or points < 1:
        raise MeasureError(f"{path}: not a real transient of {count} variables")
    variables = [line.split() for line in lines[first:first + count]]
    if (len(variables) != count or any(len(words) != 3 for words in variables)
            or variables[0][1] != "time" or len(lines) <= first + count
            or lines[first + count].strip() != "Values:"):
        raise MeasureError(f"{path}: unreadable variable list")
    numbers = " ".join(lines[first + count + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise MeasureError(f"{path}: {len(numbers)} numbers for {points} points")
    try:
        last = [float(word) for word in numbers[-count:]]
    except ValueError as problem:
        raise MeasureError(f"{path}: garbled number") from problem
    if numbers[-count - 1] != str(points - 1) or not all(map(math.isfinite, last)):
        raise MeasureError(f"{path}: broken last point")
    state = {}
    for (_, name, kind), value in zip(variables[1:], last[1:]):
        if kind == "voltage":
            if not (name.startswith("v(") and name.endswith(")")):
                raise MeasureError(f"{path}: voltage {name} is not a node")
            state[name[2:-1]] = value
    return last[0], state


RUN_COUNTS = {"iterations": "Transient iterations", "points": "Transient timepoints",
              "accepted": "Accepted timepoints", "rejected": "Rejected timepoints"}


def run_counts(text):
    """Iterations and time points of a transient from ngspice's `rusage all` lines."""
    counts = {}
    for key, label in RUN_COUNTS.items():
        found = re.findall(rf"^{label}\s*=\s*(\d+)\s*$", text, re.M)
        if len(found) != 1:
            raise MeasureError(f"{len(found)} lines of {label!r} in the run log")
        counts[key] = int(found[0])
    return counts


def read_vcd(path, signals):
    """Change times of single-bit signals in an ngspice eprvcd dump.

    Returns {signal: (times, levels)} with levels 0 or 1, the value at the
    start included at time 0."""
    try:
        with open(path) as dump:
            lines = dump.read().splitlines()
    except OSError as problem:
        raise MeasureError(f"{path}: {problem}") from problem
    scale = None
    codes = {}
    changes = {}
    time = 0.0
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "$timescale":
            number = "".join(words[1:-1]) if words[-1] == "$end" else "".join(words[1:])
            digits = number.rstrip("afmnpsu")
            unit = number[len(digits):]
            if unit not in units or not digits:
                raise MeasureError(f"{path}: timescale {number}")
            scale = float(digits) * units[unit]
        elif words[0] == "$var":
            if len(words) < 6 or words[2] != "1":
                raise MeasureError(f"{path}: unexpected variable line {line}")
            codes[words[3]] = words[4]
            changes[words[4]] = ([], [])
        elif line.startswith("#"):
            if scale is None:
                raise MeasureError(f"{path}: time before the timescale")
            try:
                time = int(line[1:]) * scale
            except ValueError as problem:
                raise MeasureError(f"{path}: garbled time {line}") from problem
        elif line[0] in "01xXzZ" and line[1:] in codes:
            if line[0] not in "01":
                raise MeasureError(f"{path}: {codes[line[1:]]} is unknown at {time}")
            times, levels = changes[codes[line[1:]]]
            times.append(time)
            levels.append(int(line[0]))
    result = {}
    for signal in signals:
        if signal not in changes or not changes[signal][0]:
            raise MeasureError(f"{path}: no events for {signal}")
        times, levels = changes[signal]
        result[signal] = (numpy.array(times), numpy.array(levels))
    return result


def digital_rises(times, levels):
    """Times at which a digital signal goes from 0 to 1."""
    times = numpy.asarray(times)
    levels = numpy.asarray(levels)
    previous = numpy.concatenate(([levels[0]], levels[:-1]))
    return times[(levels == 1) & (previous == 0)]


def level_at(times, levels, when):
    """Value of a digital signal just after time when."""
    index = numpy.searchsorted(times, when, side="right") - 1
    if index < 0:
        raise MeasureError(f"no value before {when}")
    return int(levels[index])


# edges

def rising_edges(times, values, level, low):
    """Times at which values rise through level, each after a dip below low.

    The dip keeps a ringing edge from counting twice. Crossings are
    interpolated linearly between samples."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("need matching times and values")
    if not numpy.all(numpy.diff(times) > 0):
        raise MeasureError("times must increase")
    if not low < level:
        raise MeasureError("the re-arm level must lie below the edge level")
    edges = []
    armed = values[0] < low
    for index in range(1, len(values)):
        if values[index] < low:
            armed = True
        elif armed and values[index - 1] < level <= values[index]:
            v0, v1 = values[index - 1], values[index]
            t0, t1 = times[index - 1], times[index]
            edges.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
            armed = False
    return numpy.array(edges)


def phase_errors(reference, divided, period):
    """Phase error of each reference edge: the nearest divider edge minus it.

    Positive error means the divider edge is late, so the detector should
    pump up. Every reference edge must have exactly one divider edge within
    half a period."""
    reference = numpy.asarray(reference, dtype=float)
    divided = numpy.asarray(divided, dtype=float)
    if len(reference) == 0 or len(divided) == 0:
        raise MeasureError("no edges to pair")
    errors = []
    partners = []
    for edge in reference:
        near = numpy.nonzero(numpy.abs(divided - edge) < period / 2)[0]
        if len(near) != 1:
            raise MeasureError(f"{len(near)} divider edges within half a period of {edge}")
        partners.append(near[0])
        errors.append(divided[near[0]] - edge)
    if any(later != earlier + 1 for earlier, later in zip(partners, partners[1:])):
        raise MeasureError("a divider edge was skipped or paired twice")
    return numpy.array(errors), numpy.array(partners)


def edge_counts(clock_edges, boundaries):
    """Clock edges in each interval (boundaries[i], boundaries[i + 1]]."""
    clock_edges = numpy.asarray(clock_edges, dtype=float)
    boundaries = numpy.asarray(boundaries, dtype=float)
    if len(boundaries) < 2 or not numpy.all(numpy.diff(boundaries) > 0):
        raise MeasureError("need two or more rising boundaries")
    if len(clock_edges) == 0 or clock_edges[0] > boundaries[0] or clock_edges[-1] < boundaries[-1]:
        raise MeasureError("the clock edges do not span the intervals")
    positions = numpy.searchsorted(clock_edges, boundaries, side="right")
    return numpy.diff(positions)


# figures

def quantization_phase(counts, mean_ratio, period):
    """Divider phase from its own dither, one value for each divider edge.

    The first value is 0; value k sums (count - mean ratio) over the k cycles
    before edge k, in units of the oscillator period."""
    counts = numpy.asarray(counts, dtype=float)
    if period <= 0 or not math.isfinite(period):
        raise MeasureError("the oscillator period must be positive")
    return numpy.concatenate(([0.0], numpy.cumsum(counts - mean_ratio))) * period


def window_drift(series, window):
    """Mean of the last window minus the mean of the window before it."""
    series = numpy.asarray(series, dtype=float)
    if window < 1 or len(series) < 2 * window:
        raise MeasureError(f"need two windows of {window}, have {len(series)} values")
    if not numpy.all(numpy.isfinite(series)):
        raise MeasureError("non-finite value in the series")
    return series[-window:].mean() - series[-2 * window:-window].mean()


def count_errors(counts, commanded):
    """Cycles whose count differs from the commanded ratio."""
    if len(counts) != len(commanded) or len(counts) == 0:
        raise MeasureError("need one commanded ratio for each counted cycle")
    return int(sum(1 for got, want in zip(counts, commanded) if got != want))


def correction_share(errors, charges, threshold):
    """Share of cycles past the threshold whose net charge reduces the error.

    A positive error (divider late) needs a positive charge into the filter."""
    if len(errors) != len(charges) or len(errors) == 0:
        raise MeasureError("need one charge for each phase error")
    judged = [(error, charge) for error, charge in zip(errors, charges) if abs(error) > threshold]
    if not judged:
        raise MeasureError(f"no cycle has more than {threshold} of phase error")
    right = sum(1 for error, charge in judged if error * charge > 0)
    return right / len(judged)


def integrate(times, values, start, stop):
    """Trapezoid integral over [start, stop], interpolating at both ends."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("need matching times and values")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start}..{stop} not inside {times[0]}..{times[-1]}")
    inside = (times > start) & (times < stop)
    grid = numpy.concatenate(([start], times[inside], [stop]))
    samples = numpy.interp(grid, times, values)
    return float(numpy.sum(numpy.diff(grid) * (samples[1:] + samples[:-1]) / 2))


def cycle_charges(times, current, boundaries):
    """Net charge of each interval between successive boundaries."""
    return numpy.array([integrate(times, current, start, stop)
                        for start, stop in zip(boundaries, boundaries[1:])])


def average_power(times, supply_current, volts, start, stop):
    """Mean power drawn from a supply over [start, stop].

    ngspice gives a source current that flows out of the supply as negative."""
    energy = -volts * integrate(times, supply_current, start, stop)
    return energy / (stop - start)


# filter charge

def capacitor_value(text, params):
    """Farads of a capacitor value field such as {16p*cap_scale} or 0.32p."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    suffixes = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6"}
    text = re.sub(r"(\d(?:\.\d*)?(?:[eE][-+]?\d+)?)([fpnu])(?![\w.])",
                  lambda match: match.group(1) + suffixes[match.group(2)], text)
    if not re.fullmatch(r"[\w.+\-*/() ]+", text):
        raise MeasureError(f"capacitor value {text!r} is not a plain expression")
    names = set(re.findall(r"[A-Za-z_]\w*", re.sub(r"\d[eE][-+]?\d+", "", text)))
    if not names <= set(params):
        raise MeasureError(f"capacitor value {text} uses {sorted(names - set(params))}")
    try:
        value = float(eval(text, {"__builtins__": {}}, dict(params)))
    except (SyntaxError, TypeError, ZeroDivisionError, NameError) as problem:
        raise MeasureError(f"capacitor value {text}: {problem}") from problem
    if not value > 0:
        raise MeasureError(f"capacitor value {text} is not positive")
    return value


# oscillator and divider

def frequency(edges, settle):
    """Mean frequency of the rising edges after settle, by a straight-line fit."""
    edges = numpy.asarray(edges, dtype=float)
    edges = edges[edges >= settle]
    if len(edges) < 4:
        raise MeasureError(f"only {len(edges)} edges after {settle}")
    slope = numpy.polyfit(numpy.arange(len(edges)), edges, 1)[0]
    if slope <= 0:
        raise MeasureError("edges do not advance")
    return 1 / slope


def ripple_delay(out_edge, stages, clock_rises):
    """Delay from the clock rise that starts a ripple to out_edge.

    stages lists the transition times (either sense) of each cell output, first
    cell first. Each transition is taken to follow the latest transition of the
    stage before it, which holds while every cell is faster than half its input
    period."""
    when = out_edge
    for transitions in reversed(stages):
        earlier = numpy.asarray(transitions)[numpy.asarray(transitions) < when]
        if len(earlier) == 0:
            raise MeasureError(f"no stage transition before {when}")
        when = earlier[-1]
    rises = numpy.asarray(clock_rises)
    earlier = rises[rises <= when]
    if len(earlier) == 0:
        raise MeasureError(f"no clock rise before {when}")
    return out_edge - earlier[-1]


def lock_point(volts, hertz, target):
    """Control voltage at which the oscillator meets target, linear between points."""
    volts = numpy.asarray(volts, dtype=float)
    hertz = numpy.asarray(hertz, dtype=float)
    if len(volts) != len(hertz) or len(volts) < 2:
        raise MeasureError("need two or more oscillator points")
    order = numpy.argsort(volts)
    volts, hertz = volts[order], hertz[order]
    if not numpy.all(numpy.diff(hertz) > 0):
        raise MeasureError("oscillator frequency does not rise with vctrl")
    if not hertz[0] <= target <= hertz[-1]:
        return None
    return float(numpy.interp(target, hertz, volts))


def choose_band(measured, target, window):
    """Band whose vctrl window holds target with the most margin, and its lock vctrl.

    measured maps band to (volts, hertz) over the window. The margin is the
    distance in volts from the lock point to the nearer end of the window."""
    best = None
    for band, (volts, hertz) in sorted(measured.items()):
        lock = lock_point(volts, hertz, target)
        if lock is None:
            continue
        margin = min(lock - window[0], window[1] - lock)
        if best is None or margin > best[2]:
            best = (band, lock, margin)
    if best is None or best[2] <= 0:
        raise MeasureError(f"no measured band reaches {target:.6g} Hz inside the window")
    return best


def oscillator_offset(edges, times, vctrl, curve, begin, end, window):
    """Frequency of a running oscillator less the curve's at its own vctrl.

    The clock edges between begin and end are taken in windows of about window
    seconds; each gives its mean frequency less curve(mean vctrl over its edges),
    and the median of those is the offset. A loop moves vctrl by millivolts within
    a cycle, so a frequency averaged over cycles alone would carry that swing."""
    edges = numpy.asarray(edges, dtype=float)
    edges = edges[(edges >= begin) & (edges <= end)]
    if not window > 0 or len(edges) < 3:
        raise MeasureError(f"only {len(edges)} clock edges between {begin} and {end}")
    offsets = []
    first = 0
    while first < len(edges) - 2:
        last = int(numpy.searchsorted(edges, edges[first] + window, side="right")) - 1
        if last - first < 2:
            break
        inside = edges[first:last + 1]
        hertz = (len(inside) - 1) / (inside[-1] - inside[0])
        volts = float(numpy.mean(numpy.interp(inside, times, vctrl)))
        offsets.append(hertz - curve(volts))
        first = last
    if not offsets or not numpy.all(numpy.isfinite(offsets)):
        raise MeasureError("no window of clock edges for the oscillator offset")
    return float(numpy.median(offsets))


def monotone_curve(volts, hertz):
    """Frequency against vctrl as the loop model interpolates its table.

    A monotone cubic (Fritsch-Carlson) through the points, straight past both
    ends, with the same end slopes and weights as the model's, so a behavioural
    oscillator built from it runs at the model's frequency."""
    x = numpy.asarray(volts, dtype=float)
    y = numpy.asarray(hertz, dtype=float)
    if len(x) < 2 or len(y) != len(x) or not numpy.all(numpy.isfinite(x + y)):
        raise MeasureError("the curve needs two or more finite points")
    if not numpy.all(numpy.diff(x) > 0):
        raise MeasureError("curve voltages must increase")
    secant = numpy.diff(y) / numpy.diff(x)
    slopes = numpy.zeros(len(x))
    slopes[0], slopes[-1] = secant[0], secant[-1]
    for i in range(1, len(x) - 1):
        a, b = secant[i - 1], secant[i]
        if a * b <= 0:
            continue
        h0, h1 = x[i] - x[i - 1], x[i + 1] - x[i]
        w0, w1 = 2 * h1 + h0, h1 + 2 * h0
        slopes[i] = (w0 + w1) / (w0 / a + w1 / b)

    def value(v):
        if v <= x[0]:
            return float(y[0] + (v - x[0]) * slopes[0])
        if v >= x[-1]:
            return float(y[-1] + (v - x[-1]) * slopes[-1])
        i = min(int(numpy.searchsorted(x, v, side="right")) - 1, len(x) - 2)
        h = x[i + 1] - x[i]
        s = (v - x[i]) / h
        return float((2 * s**3 - 3 * s**2 + 1) * y[i] + (s**3 - 2 * s**2 + s) * h * slopes[i]
                     + (-2 * s**3 + 3 * s**2) * y[i + 1] + (s**3 - s**2) * h * slopes[i + 1])

    return value


def fitted_lock(volts, hertz, target):
    """Control voltage where a least-squares cubic through the points meets target."""
    start = lock_point(volts, hertz, target)
    if start is None:
        raise MeasureError(f"the points do not reach {target:.6g} Hz")
    curve = numpy.polynomial.Polynomial.fit(volts, hertz, min(3, len(volts) - 1))
    slope = curve.deriv()
    lock = start
    for _ in range(8):
        lock -= (curve(lock) - target) / slope(lock)
    if not min(volts) <= lock <= max(volts) or abs(curve(lock) - target) > 1e-6 * target:
        raise MeasureError("the fitted curve does not meet the channel inside its points")
    return float(lock)


def local_slope(volts, hertz, at):
    """Slope of the least-squares cubic (or lower) through the points, at one voltage."""
    volts = numpy.asarray(volts, dtype=float)
    hertz = numpy.asarray(hertz, dtype=float)
    if len(volts) != len(hertz) or len(volts) < 2:
        raise MeasureError("need two or more oscillator points")
    if not min(volts) <= at <= max(volts):
        raise MeasureError(f"{at} V lies outside the fitted points")
    curve = numpy.polynomial.Polynomial.fit(volts, hertz, min(3, len(volts) - 1))
    slope = float(curve.deriv()(at))
    if not slope > 0:
        raise MeasureError("oscillator frequency does not rise with vctrl at the lock point")
    return slope


# linear loop

def _expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = numpy.max(numpy.sum(numpy.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = numpy.eye(len(matrix))
    term = numpy.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def step_response(kvco, current, ratio, r1, c1, c2, r3, c3, step, period, cycles):
    """Phase error at each reference edge of the averaged linear loop after a phase step.

    The pump gives current*error/period on average. States are the divider edge
    error and the voltages of C1, C2 (pump node) and C3 (oscillator input)."""
    values = [kvco, current, ratio, r1, c1, c2, r3, c3, period]
    if not all(value > 0 and math.isfinite(value) for value in values) or cycles < 1:
        raise MeasureError("the loop needs positive, finite parameters")
    gain = period * kvco / ratio
    system = numpy.array([
        [0, 0, 0, -gain],
        [0, -1 / (r1 * c1), 1 / (r1 * c1), 0],
        [current / (period * c2), 1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2)],
        [0, 0, 1 / (r3 * c3), -1 / (r3 * c3)]])
    transition = _expm(system * period)
    state = numpy.array([step, 0.0, 0.0, 0.0])
    errors = []
    for _ in range(cycles):
        errors.append(state[0])
        state = transition @ state
    return numpy.array(errors)


def settled_length(response, window, limit):
    """Cycles after which every change of two successive window means stays under limit."""
    response = numpy.asarray(response, dtype=float)
    if window < 1 or len(response) < 2 * window or not limit > 0:
        raise MeasureError(f"need two windows of {window} and a positive limit")
    if not numpy.all(numpy.isfinite(response)):
        raise MeasureError("non-finite value in the response")
    sums = numpy.concatenate(([0.0], numpy.cumsum(response)))
    ends = numpy.arange(2 * window, len(response) + 1)
    drifts = numpy.abs((sums[ends] - 2 * sums[ends - window] + sums[ends - 2 * window]) / window)
    above = numpy.nonzero(drifts >= limit)[0]
    if len(above) == 0:
        return int(ends[0])
    if above[-1] == len(ends) - 1:
        return len(response)
    return int(ends[above[-1] + 1])


# model agreement

def block_means(series, size):
    """Means of successive blocks of size values; a short last block is left out."""
    series = numpy.asarray(series, dtype=float)
    if size < 1 or len(series) < size:
        raise MeasureError(f"need at least one block of {size} values")
    whole = len(series) // size * size
    return series[:whole].reshape(-1, size).mean(axis=1)


def model_error_pct(model, simulated, step, average=1):
    """Largest difference of two phase-error trajectories, as a share of the applied step.

    Both trajectories give one value for each reference cycle from the same first
    cycle; they are averaged over blocks of average cycles before comparing."""
    model = numpy.asarray(model, dtype=float)
    simulated = numpy.asarray(simulated, dtype=float)
    if len(model) != len(simulated) or len(model) == 0:
        raise MeasureError(f"trajectories of {len(model)} and {len(simulated)} cycles")
    if not (numpy.all(numpy.isfinite(model)) and numpy.all(numpy.isfinite(simulated))):
        raise MeasureError("non-finite value in a trajectory")
    if not step != 0 or not math.isfinite(step):
        raise MeasureError("the applied step must be non-zero")
    difference = block_means(model, average) - block_means(simulated, average)
    return float(numpy.max(numpy.abs(difference)) / abs(step) * 100)


def lock_residual(corrected, model_dither):
    """Phase error with the loop's response to the known dither taken out.

    corrected has the quantization phase added back; model_dither is the model's
    corrected phase error from the same bits, started in lock."""
    corrected = numpy.asarray(corrected, dtype=float)
    model_dither = numpy.asarray(model_dither, dtype=float)
    if len(corrected) != len(model_dither) or len(corrected) == 0:
        raise MeasureError(f"{len(corrected)} simulated and {len(model_dither)} model cycles")
    return corrected - model_dither

