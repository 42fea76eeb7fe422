#!/usr/bin/env python3
# PIN sweep figures of the rectifier

import math
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

STEPS_FILE = "pin_sweep.steps"
RAW_FILE = "pin_sweep.raw"
USAGE_FILE = "pin_sweep.rusage"
CHECKS_FILE = "pin_sweep.checks"
VERDICT_FILE = "pin_sweep.verdict"
USAGE_LINE = "Total analysis time (seconds) = "
REQUIRED = ("vrfp", "vrfn", "irfp", "irfn", "vout")
SETTINGS = ("frequency", "rload", "cycles", "spacing")
HEADER_KEYS = ("Title", "Date", "Command", "Option", "Plotname", "Flags", "No. Variables", "No. Points")

VOUT_TOLERANCE = 0.002
BIAS_TOLERANCE = 0.005
NOISE_FRACTION = 0.01
SMALL_FRACTION = 0.1
SAMPLES_PER_CYCLE = 128
PR1_THRESHOLD = 20.0
PR2_FRACTION = 0.8

EXIT_FAILED = 1
EXIT_INPUT = 2


class SweepError(Exception):
    pass


class RunFailure(Exception):
    pass


def read_raw(path):
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise SweepError(f"{path}: cannot read ({error.strerror})")
    marker = data.find(b"\nBinary:\n")
    if marker < 0:
        raise SweepError(f"{path}: no Binary: line, not a binary raw file")
    lines = data[:marker].decode("latin-1").split("\n")

    # Parse the header lines
    fields = {}
    number = 0
    while number < len(lines):
        line = lines[number]
        number += 1
        key, colon, value = line.partition(":")
        if not colon:
            raise SweepError(f"{path}:{number}: header line without a key: {line!r}")
        if key == "Variables":
            break
        if key not in HEADER_KEYS:
            raise SweepError(f"{path}:{number}: unknown header line: {line!r}")
        fields.setdefault(key, value.strip())
    else:
        raise SweepError(f"{path}: no Variables: line")
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise SweepError(f"{path}: no {key}: line")
    if fields["Flags"].split() != ["real"]:
        raise SweepError(f"{path}: flags {fields['Flags']!r}, only real data is read")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except ValueError:
        raise SweepError(f"{path}: variable or point count is not an integer")
    if count < 2 or points < 2:
        raise SweepError(f"{path}: {count} variables and {points} points, too few")

    # Read the variable names
    names = []
    for index in range(count):
        if number >= len(lines):
            raise SweepError(f"{path}: {len(names)} of {count} variables listed")
        line = lines[number]
        number += 1
        words = line.split()
        if not line.startswith("\t") or len(words) < 3 or words[0] != str(index):
            raise SweepError(f"{path}:{number}: bad variable line: {line!r}")
        name = words[1].lower()
        if len(name) > 3 and name[1] == "(" and name[0] in "vi" and name.endswith(")"):
            name = name[2:-1]
        if name in names:
            raise SweepError(f"{path}:{number}: variable {name} listed twice")
        names.append(name)
    if number != len(lines):
        raise SweepError(f"{path}:{number + 1}: unexpected line after the variables: {lines[number]!r}")
    if names[0] != "time":
        raise SweepError(f"{path}: first variable is {names[0]}, not time")

    # Read the point-major records
    block = data[marker + len(b"\nBinary:\n"):]
    expected = 8 * count * points
    if len(block) != expected:
        raise SweepError(f"{path}: binary block holds {len(block)} bytes, {expected} expected")
    table = np.frombuffer(block, dtype="<f8").reshape(points, count)
    vectors = {name: np.array(table[:, column]) for column, name in enumerate(names)}

    # Check the values
    for name, values in vectors.items():
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise SweepError(f"{path}: {name} is not finite at point {bad[0]}")
    steps = np.diff(vectors["time"])
    if np.any(steps <= 0):
        point = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise SweepError(f"{path}: time does not increase at point {point}")
    return vectors


def read_steps(path, need_steps=True):
    try:
        text = Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: cannot read ({error})")

    # Parse the records
    settings = {}
    steps = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        keyword = words[0]
        if keyword in SETTINGS:
            if len(words) != 2:
                raise SweepError(f"{where}: {keyword} takes one value")
            if keyword in settings:
                raise SweepError(f"{where}: {keyword} given twice")
            settings[keyword] = number_of(words[1], where)
        elif keyword == "probes":
            # the gate biases that the deck writes, each of which must be in the waveforms
            if "probes" in settings:
                raise SweepError(f"{where}: probes given twice")
            names = [word.lower() for word in words[1:]]
            if not names or any(not name.startswith("bias_") for name in names) or len(set(names)) != len(names):
                raise SweepError(f"{where}: probes takes distinct bias_ names")
            settings["probes"] = names
        elif keyword == "step":
            if len(words) != 5:
                raise SweepError(f"{where}: step takes an index, an amplitude, a start and an end")
            index, amplitude, start, end = (number_of(word, where) for word in words[1:])
            steps.append({"index": index, "amplitude": amplitude, "start": start, "end": end, "line": number})
        else:
            raise SweepError(f"{where}: unknown keyword {keyword}")

    # Check the settings
    if "probes" not in settings:
        raise SweepError(f"{path}: no probes line")
    for keyword in SETTINGS:
        if keyword not in settings:
            raise SweepError(f"{path}: no {keyword} line")
        if settings[keyword] <= 0:
            raise SweepError(f"{path}: {keyword} must be positive")
    cycles = settings["cycles"]
    if cycles != round(cycles):
        raise SweepError(f"{path}: cycles must be a whole number")
    settings["cycles"] = int(round(cycles))
    if need_steps and not steps:
        raise SweepError(f"{path}: no step lines")

    # Check the steps against each other and their windows
    for position, step in enumerate(steps):
        where = f"{path}:{step['line']}"
        if step["index"] != position + 1:
            raise SweepError(f"{where}: step index {step['index']:g}, {position + 1} expected")
        step["index"] = position + 1
        if step["amplitude"] <= 0:
            raise SweepError(f"{where}: amplitude must be positive")
        place_step(step, steps[position - 1]["end"] if position else None, position, settings, where)
    return settings, steps


def place_step(step, before, position, settings, where):
    # Check that a step follows the one before it and holds its three windows
    window = settings["cycles"] / settings["frequency"]
    if step["end"] <= step["start"]:
        raise SweepError(f"{where}: step ends before it starts")
    if before is not None and abs(step["start"] - before) > 1e-9 * max(abs(before), window):
        raise SweepError(f"{where}: step starts at {step['start']:g} s, not where step {position} ends")
    first = step["end"] - window - 2 * settings["spacing"]
    if first < step["start"] - 1e-9 * window:
        raise SweepError(f"{where}: step is too short, its first window starts at {first:g} s, "
                         f"before the step at {step['start']:g} s")


def number_of(word, where):
    try:
        value = float(word)
    except ValueError:
        raise SweepError(f"{where}: {word!r} is not a number")
    if not math.isfinite(value):
        raise SweepError(f"{where}: {word!r} is not finite")
    return value


def window_mean(time, values, start, end):
    if end <= start:
        raise SweepError(f"window {start:g} s to {end:g} s is empty")

    # Pull in edges that miss the run by rounding only
    slack = 1e-9 * (end - start)
    if time[0] - slack <= start < time[0]:
        start = time[0]
    if time[-1] < end <= time[-1] + slack:
        end = time[-1]
    if start < time[0] or end > time[-1]:
        raise SweepError(f"window {start:g} s to {end:g} s lies outside the run, {time[0]:g} s to {time[-1]:g} s")
    first = np.searchsorted(time, start, side="right")
    last = np.searchsorted(time, end, side="left")
    inner_time = time[first:last]
    inner_values = values[first:last]
    edges = np.interp([start, end], time, values)
    points = np.concatenate(([start], inner_time, [end]))
    samples = np.concatenate(([edges[0]], inner_values, [edges[1]]))
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))
    return float(area / (end - start))


def windows(step, settings):
    length = settings["cycles"] / settings["frequency"]
    spacing = settings["spacing"]
    end = step["end"]
    return [(end - length - shift * spacing, end - shift * spacing) for shift in (2, 1, 0)]


def settle(means, tolerance, halves=None, spacing=None):
    first, second, third = means
    drifts = (second - first, third - second)
    result = {"means": tuple(means), "drifts": drifts, "ratio": None, "tolerance": tolerance}
    change, half = (halves[0][1] - halves[0][0], halves[1]) if halves is not None else (0.0, None)

    # Take drifts under a hundredth of the tolerance as solver noise
    floor = tolerance * NOISE_FRACTION
    if abs(drifts[0]) < floor and abs(drifts[1]) < floor and abs(change) < floor:
        result.update(remaining=abs(drifts[1]), settled=True)
        return result
    if drifts[0] == 0:
        result.update(remaining=math.inf, settled=False)
        return result
    ratio = drifts[1] / drifts[0]
    result["ratio"] = ratio
    if abs(ratio) >= 1:
        result.update(remaining=math.inf, settled=False)
        return result

    # Refuse a drift that turns back
    # Its extreme fell between two windows, so the series tells nothing of
    # what follows: an overshoot that decays for microseconds can read as
    # settled from the windows on either side of its peak.  A latest drift
    # under a tenth of the tolerance is taken as noise, and the slope
    # inside the last window must then show that little is left.
    small = abs(drifts[1]) < tolerance * SMALL_FRACTION
    turned = ratio < 0 or (abs(change) >= floor and change * drifts[1] < 0)
    if turned and not small:
        result.update(remaining=math.inf, settled=False, reversed=True)
        return result

    # Sum the rest of the geometric series
    if ratio > 0:
        constant = spacing / math.log(1 / ratio) if spacing is not None else None
        remaining = abs(drifts[1] * ratio / (1 - ratio))
    else:
        constant = spacing
        remaining = abs(drifts[1])

    # Check the series against the slope inside the last window
    # For an exponential the change still to come is the slope times the
    # time constant that the ratio gives, so the two estimates must agree.
    if halves is not None:
        remaining = max(remaining, abs(change) / half * constant)
    result.update(remaining=remaining, settled=remaining < tolerance)
    return result


def settle_step(vectors, step, settings):
    time = vectors["time"]
    spans = windows(step, settings)
    start, end = spans[2]
    middle = 0.5 * (start + end)
    results = {}
    for name in settled_names(vectors):
        values = vectors[name]
        means = [window_mean(time, values, first, last) for first, last in spans]
        halves = ((window_mean(time, values, start, middle), window_mean(time, values, middle, end)), middle - start)
        if name == "vout":
            tolerance = VOUT_TOLERANCE * abs(means[2])
        else:
            tolerance = BIAS_TOLERANCE
        results[name] = settle(means, tolerance, halves, settings["spacing"])
    return results


def settled_names(vectors):
    return ["vout"] + [name for name in vectors if name.startswith("bias_")]


def step_figures(vectors, step, settings):
    time = vectors["time"]
    start, end = windows(step, settings)[2]
    power = vectors["vrfp"] * vectors["irfp"] + vectors["vrfn"] * vectors["irfn"]
    pin = window_mean(time, power, start, end)
    if pin <= 0:
        raise RunFailure(f"step {step['index']}: PIN is {pin:.3e} W, not positive")
    vout = window_mean(time, vectors["vout"], start, end)
    pout = vout ** 2 / settings["rload"]
    return {"pin_w": pin, "pin_dbm": dbm(pin), "vout_v": vout, "pout_w": pout, "pce_pct": 100 * pout / pin}


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def peak_step(pces):
    # Keep the earlier step on a tie
    return max(range(len(pces)), key=lambda index: (pces[index], -index))


def crossing(pins, pces, peak, threshold, direction):
    # Walk away from the peak to the first step below the threshold
    position = peak
    while True:
        following = position + direction
        if following < 0 or following >= len(pins):
            return None, abs(pins[position] - pins[peak])
        if pces[following] < threshold:
            break
        position = following
    inside, outside = position, following
    if pins[inside] == pins[outside]:
        return pins[inside], abs(pins[position] - pins[peak])
    fraction = (threshold - pces[outside]) / (pces[inside] - pces[outside])
    edge = pins[outside] + fraction * (pins[inside] - pins[outside])
    return edge, abs(pins[position] - pins[peak])


def power_range(pins, pces, threshold):
    order = sorted(range(len(pins)), key=lambda index: pins[index])
    sorted_pins = [pins[index] for index in order]
    sorted_pces = [pces[index] for index in order]
    peak = order.index(peak_step(pces))
    result = {"threshold": threshold, "lower": None, "upper": None, "width": None, "open": None}
    # Give an empty range its width of 0 dB, a figure and not a bound
    if not sorted_pces[peak] > threshold:
        result.update(bound=0.0, width=0.0, empty=True)
        return result
    lower, lower_span = crossing(sorted_pins, sorted_pces, peak, threshold, -1)
    upper, upper_span = crossing(sorted_pins, sorted_pces, peak, threshold, +1)
    result.update(lower=lower, upper=upper, bound=lower_span + upper_span)
    if lower is None:
        result["open"] = "lower"
    elif upper is None:
        result["open"] = "upper"
    else:
        result["width"] = upper - lower
    return result


def parabola_vertex(pins, pces, best):
    order = sorted(range(len(pins)), key=lambda index: pins[index])
    position = order.index(best)
    if position == 0 or position == len(order) - 1:
        return None
    chosen = order[position - 1:position + 2]
    x = [pins[index] for index in chosen]
    y = [pces[index] for index in chosen]
    if len(set(x)) < 3:
        return None
    curve = np.polyfit(x, y, 2)
    if curve[0] >= 0:
        return None
    vertex = -curve[1] / (2 * curve[0])
    return float(vertex), float(np.polyval(curve, vertex))


def fft_power(vectors, step, settings):
    cycles = settings["cycles"]
    start, end = windows(step, settings)[2]
    count = SAMPLES_PER_CYCLE * cycles
    uniform = start + (end - start) * np.arange(count) / count
    time = vectors["time"]

    # Sum the cross-spectrum on the carrier's harmonics only
    bins = np.arange(0, count // 2 + 1, cycles)
    weights = np.where((bins == 0) | (2 * bins == count), 1.0, 2.0)
    total = 0.0
    for voltage, current in (("vrfp", "irfp"), ("vrfn", "irfn")):
        voltage_spectrum = np.fft.rfft(np.interp(uniform, time, vectors[voltage]))
        current_spectrum = np.fft.rfft(np.interp(uniform, time, vectors[current]))
        cross = (voltage_spectrum[bins] * np.conj(current_spectrum[bins])).real
        total += float(np.sum(weights * cross)) / count ** 2
    return total


def worst_settle(results):
    name = max(results, key=lambda key: ratio_of(results[key]))
    return name, results[name]


def ratio_of(result):
    if result["tolerance"] == 0:
        return math.inf
    return result["remaining"] / result["tolerance"]


def describe_failure(index, name, result):
    first, second, third = result["means"]
    drift1, drift2 = result["drifts"]
    text = (f"step {index} unsettled on {name}: means {first:.6g} {second:.6g} {third:.6g} V, "
            f"drifts {drift1:.4g} {drift2:.4g} V, ")
    if result.get("reversed"):
        return text + f"ratio {result['ratio']:.4g}, the drift turns back (tolerance {result['tolerance']:.4g} V)"
    if result["ratio"] is None or abs(result["ratio"]) >= 1:
        ratio = "none" if result["ratio"] is None else f"{result['ratio']:.4g}"
        return text + f"ratio {ratio}, the drift does not shrink (tolerance {result['tolerance']:.4g} V)"
    return text + (f"ratio {result['ratio']:.4g}, remaining {result['remaining']:.4g} V "
                   f"against a tolerance of {result['tolerance']:.4g} V")


def report_range(label, result):
    if result.get("empty"):
        print(f"note: {label} is empty, no step is above {result['threshold']:.4f} %")
        print(f"{label}_db = 0.0000")
        return
    if result["width"] is not None:
        print(f"note: {label} edges at {result['lower']:.4f} and {result['upper']:.4f} dBm "
              f"for {result['threshold']:.4f} %")
        print(f"{label}_db = {result['width']:.4f}")
        return
    print(f"note: {label} not crossed at the {result['open']} edge; "
          f"at least {result['bound']:.4f} dB from the steps inside")
    print(f"{label}_db_lower_bound = {result['bound']:.4f}")


def read_usage(path):
    try:
        lines = Path(path).read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: cannot read ({error})")

    # Take the analysis time, which ngspice counts in CPU seconds
    found = [line[len(USAGE_LINE):].strip() for line in lines if line.startswith(USAGE_LINE)]
    if len(found) != 1:
        raise SweepError(f"{path}: {len(found)} lines of '{USAGE_LINE.strip()}', not one")
    seconds = number_of(found[0], f"{path}: analysis time")
    if not math.isfinite(seconds) or seconds < 0:
        raise SweepError(f"{path}: analysis time {found[0]} is not a time")
    return seconds


def read_checks(path):
    try:
        text = Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: cannot read ({error})")

    # Each line is one judgement that the deck asked for during the run
    checks = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        where = f"{path}:{number}"
        if len(words) != 5 or words[0] != "check":
            raise SweepError(f"{where}: not a check line: {line!r}")
        start, end, settled, seconds = (number_of(word, where) for word in words[1:])
        if settled not in (0, 1):
            raise SweepError(f"{where}: settled must be 0 or 1, not {words[3]}")
        if end <= start or seconds < 0:
            raise SweepError(f"{where}: a check must end after it starts and take no negative time")
        checks.append({"start": start, "end": end, "settled": int(settled), "cpu_s": seconds})
    if not checks:
        raise SweepError(f"{path}: no check lines")
    return checks


def verdict_text(index, settled, pce):
    # An ngspice ASCII raw file of one point, which the deck loads
    return ("Title: pin_sweep settle check\nDate: none\nPlotname: verdict\nFlags: real\n"
            "No. Variables: 3\nNo. Points: 1\nVariables:\n"
            "\t0\tindex\tnotype\n\t1\tverdict_settled\tnotype\n\t2\tverdict_pce\tnotype\n"
            f"Values:\n 0\t{index:.1f}\n\t{settled:.1f}\n\t{pce:.9e}\n")


def check_vectors(vectors, settings, path):
    # Refuse waveforms without a quantity that the settle test must read
    missing = [name for name in REQUIRED + tuple(settings["probes"]) if name not in vectors]
    if missing:
        raise SweepError(f"{path}: no vector {' '.join(missing)}")


def check(folder, start_word, end_word):
    # Judge the step that the deck is running, from its start to now
    # The deck ends a step on this verdict, so that the step ends where
    # the post script finds it settled, and takes its PCE from here too.
    verdict = folder / VERDICT_FILE
    if verdict.exists():
        verdict.unlink()
    start = number_of(start_word, "check start")
    end = number_of(end_word, "check end")
    settings, steps = read_steps(folder / STEPS_FILE, need_steps=False)
    step = {"index": len(steps) + 1, "start": start, "end": end}
    place_step(step, steps[-1]["end"] if steps else 0.0, len(steps), settings, "the step under check")
    vectors = read_raw(folder / RAW_FILE)
    check_vectors(vectors, settings, folder / RAW_FILE)
    if end > vectors["time"][-1] * (1 + 1e-12):
        raise SweepError(f"the check ends at {end:g} s, after the run at {vectors['time'][-1]:g} s")
    results = settle_step(vectors, step, settings)
    settled = all(result["settled"] for result in results.values())
    figure = step_figures(vectors, step, settings)
    verdict.write_text(verdict_text(step["index"], settled, figure["pce_pct"]), encoding="ascii")
    seconds = clock.process_time()
    with open(folder / CHECKS_FILE, "a", encoding="ascii") as checks:
        checks.write(f"check {start!r} {end!r} {int(settled)} {seconds:.3f}\n")
    name, worst = worst_settle(results)
    print(f"check: step {step['index']} to {end:g} s, {'settled' if settled else 'not settled'}, "
          f"PCE {figure['pce_pct']:.4f} %, worst {ratio_of(worst):.3g} of tolerance on {name}")
    return 0


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    if arguments[:1] == ["--check"]:
        if len(arguments) not in (3, 4):
            print("usage: pin_sweep.py --check START END [folder]", file=sys.stderr)
            return EXIT_INPUT
        try:
            return check(Path(arguments[3] if len(arguments) == 4 else "."), arguments[1], arguments[2])
        except (SweepError, RunFailure) as error:
            print(f"error: {error}", file=sys.stderr)
            return EXIT_INPUT
    if len(arguments) > 1:
        print("usage: pin_sweep.py [folder]", file=sys.stderr)
        return EXIT_INPUT
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set and no folder was given", file=sys.stderr)
        return EXIT_INPUT
    try:
        return sweep(Path(folder))
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return EXIT_INPUT
    except RunFailure as error:
        print(f"error: {error}", file=sys.stderr)
        return EXIT_FAILED


def sweep(folder):
    # Read both inputs
    for name in (STEPS_FILE, RAW_FILE, USAGE_FILE, CHECKS_FILE):
        if not (folder / name).is_file():
            raise SweepError(f"{folder / name}: no such file")
    settings, steps = read_steps(folder / STEPS_FILE)
    seconds = read_usage(folder / USAGE_FILE)
    checks = read_checks(folder / CHECKS_FILE)
    check_seconds = sum(item["cpu_s"] for item in checks)
    vectors = read_raw(folder / RAW_FILE)
    check_vectors(vectors, settings, folder / RAW_FILE)
    time = vectors["time"]
    print(f"note: read {len(vectors) - 1} vectors of {len(time)} points and {len(steps)} steps from {folder}")

    # Settle and measure every step
    failures = []
    figures = []
    for step in steps:
        if step["end"] > time[-1] * (1 + 1e-12):
            raise SweepError(f"step {step['index']} ends at {step['end']:g} s, after the run at {time[-1]:g} s")
        results = settle_step(vectors, step, settings)
        figure = step_figures(vectors, step, settings)
        figures.append(figure)
        unsettled = [name for name, result in results.items() if not result["settled"]]
        failures += [(step["index"], name, results[name]) for name in unsettled]
        name, worst = worst_settle(results)
        state = "unsettled on " + " ".join(unsettled) if unsettled else "settled"
        print(f"step {step['index']}: amplitude {step['amplitude']:.4f} V, PIN {figure['pin_dbm']:.4f} dBm, "
              f"VOUT {figure['vout_v']:.4f} V, PCE {figure['pce_pct']:.4f} %, {state}, "
              f"worst remaining {worst['remaining']:.3g} V of tolerance {worst['tolerance']:.3g} V on {name}")
    if failures:
        for index, name, result in failures:
            print(describe_failure(index, name, result))
        index, name, _ = failures[0]
        raise RunFailure(f"step {index} is not settled on {name}, {len(failures)} unsettled in all")

    # Find the peak
    pins = [figure["pin_dbm"] for figure in figures]
    pces = [figure["pce_pct"] for figure in figures]
    best = peak_step(pces)
    vertex = parabola_vertex(pins, pces, best)
    if vertex:
        print(f"note: a parabola through the peak step and its neighbours tops at {vertex[0]:.4f} dBm "
              f"and {vertex[1]:.4f} %, for information only")
    else:
        print("note: no parabola vertex, the peak step is at an end of the sweep or the curve is not concave")

    # Cross-check the peak's PIN with its spectrum
    peak = figures[best]
    fft_pin = fft_power(vectors, steps[best], settings)
    if fft_pin <= 0:
        raise RunFailure(f"step {best + 1}: PIN from the spectrum is {fft_pin:.3e} W, not positive")
    fft_pce = 100 * peak["pout_w"] / fft_pin
    print(f"note: step {best + 1} PIN {peak['pin_w']:.6e} W averaged and {fft_pin:.6e} W from the spectrum")

    # Report the figures
    print(f"pce_peak_pct = {peak['pce_pct']:.4f}")
    print(f"pin_peak_dbm = {peak['pin_dbm']:.4f}")
    report_range("pr1", power_range(pins, pces, PR1_THRESHOLD))
    report_range("pr2", power_range(pins, pces, PR2_FRACTION * peak["pce_pct"]))
    print(f"pce_fft_diff_pct = {100 * abs(peak['pce_pct'] - fft_pce) / peak['pce_pct']:.4f}")

    # Record the cost of the run
    print(f"steps = {len(steps)}")
    print(f"simulated_us = {1e6 * steps[-1]['end']:.4f}")
    print(f"note: ngspice's analysis took {seconds:.2f} CPU-s and {len(checks)} settle checks "
          f"{check_seconds:.2f} CPU-s")
    print(f"checks = {len(checks)}")
    print(f"cpu_s = {seconds + check_seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
