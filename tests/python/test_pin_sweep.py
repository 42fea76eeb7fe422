# PIN sweep post script

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "pin_sweep.py"
CASES = ROOT / "tests" / "cases" / "pin_sweep"

FREQUENCY = 9e8
PERIOD = 1 / FREQUENCY
INPUT_OHMS = 1000.0
RLOAD = 1e5
CYCLES = 10
SPACING = 2e-8
LENGTH = 60e-9
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sweep = load("pin_sweep", SCRIPT)
cases = load("make_cases", CASES / "make_cases.py")


def settings(cycles=CYCLES, spacing=SPACING, rload=RLOAD):
    return {"frequency": FREQUENCY, "rload": rload, "cycles": cycles, "spacing": spacing}


def grid(start, end, generator, per_cycle=64):
    # Jitter the points like a solver's and land one exactly on the end
    mean = PERIOD / per_cycle
    gaps = mean * generator.uniform(0.5, 1.5, int(2 * (end - start) / mean) + 16)
    points = start + np.cumsum(gaps)
    return np.append(points[points < end - 0.2 * mean], end)


def staircase(folder, pins_dbm, pces, shapes=None, spacing=SPACING):
    shapes = shapes or {}
    generator = np.random.default_rng(7)
    times, amplitudes, outputs, steps = [], [], [], []

    # Hold each step's level on the points after its start, up to and including its end
    for index, (pin_dbm, pce) in enumerate(zip(pins_dbm, pces)):
        start, end = index * LENGTH, (index + 1) * LENGTH
        points = grid(start, end, generator)
        if index == 0:
            points = np.concatenate(([0.0], points))
        pin = 1e-3 * 10 ** (pin_dbm / 10)
        amplitude = math.sqrt(pin * INPUT_OHMS)
        level = math.sqrt(pce / 100 * pin * RLOAD)
        shape = shapes.get(index + 1, lambda local: 0.0 * local)
        times.append(points)
        amplitudes.append(np.full(points.size, amplitude))
        outputs.append(level + shape(points - start))
        steps.append((amplitude, start, end))

    # Write the vectors and the steps
    time = np.concatenate(times)
    voltage = np.concatenate(amplitudes) * np.sin(2 * math.pi * FREQUENCY * time)
    vectors = {"time": time, "vrfp": voltage, "vrfn": -voltage, "irfp": voltage / INPUT_OHMS,
               "irfn": -voltage / INPUT_OHMS, "vout": np.concatenate(outputs),
               "bias_s1_g1": np.full(time.size, 0.3), "bias_s3_g2": np.full(time.size, 0.5)}
    folder.mkdir(parents=True, exist_ok=True)
    cases.write_raw(folder / "pin_sweep.raw", vectors, "synthetic staircase")
    cases.write_steps(folder / "pin_sweep.steps", steps, RLOAD, FREQUENCY, CYCLES, spacing,
                      probes=("bias_s1_g1", "bias_s3_g2"))
    cases.write_usage(folder / "pin_sweep.rusage")
    cases.write_checks(folder / "pin_sweep.checks", steps)
    return folder


def run(folder, capsys):
    status = sweep.main([str(folder)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    figures = {}
    for line in captured.out.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return status, captured.out, captured.err, figures


# Settle rule

def settling(name, fraction, generator):
    # Let one quantity fall exponentially so that its remaining change is exactly
    # the fraction of its tolerance, since window means of an exponential are geometric
    time = grid(0.0, LENGTH, generator, per_cycle=1024)
    window, constant = CYCLES / FREQUENCY, 20e-9
    final = {"vout": 1.0, "bias_s1_g1": 0.3}
    if name == "vout":
        remaining = 0.002 * fraction * final[name] / (1 - 0.002 * fraction)
    else:
        remaining = 0.005 * fraction
    gain = constant / window * (1 - math.exp(-window / constant))
    scale = remaining / (gain * math.exp(-(LENGTH - window) / constant))
    vectors = {key: np.full(time.size, level) for key, level in final.items()}
    vectors["time"] = time
    vectors[name] = final[name] + scale * np.exp(-time / constant)
    return vectors


@pytest.mark.parametrize("name", ["vout", "bias_s1_g1"])
@pytest.mark.parametrize("fraction, settled", [(1.01, False), (0.99, True)])
def test_settle_limit_is_the_remaining_change_against_the_tolerance(name, fraction, settled):
    vectors = settling(name, fraction, np.random.default_rng(3))
    results = sweep.settle_step(vectors, {"end": LENGTH}, settings())
    result = results[name]
    print(f"{name}: remaining {result['remaining']:.6g} V of {result['tolerance']:.6g} V, ratio {result['ratio']:.4f}")
    assert result["remaining"] / result["tolerance"] == pytest.approx(fraction, rel=1e-3)
    assert result["settled"] is settled
    assert all(other["settled"] for key, other in results.items() if key != name)


@pytest.mark.parametrize("means", [(1.0, 1.01, 1.02), (1.0, 1.01, 1.025), (1.0, 1.0, 1.01), (1.0, 1.01, 0.99)])
def test_drift_that_does_not_shrink_fails(means):
    result = sweep.settle(means, 0.002)
    print(f"means {means}: ratio {result['ratio']}, remaining {result['remaining']}")
    assert not result["settled"]
    assert result["remaining"] == math.inf


def test_drift_that_turns_back_fails_unless_it_is_noise():
    small = sweep.settle((1.0, 1.004, 1.003), 0.002)
    noise = sweep.settle((1.0, 1.000015, 1.000011), 0.002)
    print(f"small: ratio {small['ratio']}, remaining {small['remaining']}; noise: {noise['remaining']:.3g}")
    assert small["ratio"] == pytest.approx(-0.25)
    assert not small["settled"]
    assert small["remaining"] == math.inf
    assert noise["settled"]


def test_last_window_slope_against_the_series():
    # Windows either side of a peak: d2 is small and the series nearly done
    means, half, spacing = (1.0, 1.5, 1.501), 55e-9, 5e-7
    plain = sweep.settle(means, 0.003)
    falling = sweep.settle(means, 0.003, ((1.5012, 1.5008), half), spacing)
    rising = sweep.settle(means, 0.003, ((1.4995, 1.5025), half), spacing)
    still = sweep.settle(means, 0.003, ((1.50095, 1.50105), half), spacing)
    print(f"plain {plain['remaining']:.3g}, falling {falling['remaining']}, rising {rising['remaining']:.3g}, "
          f"still {still['remaining']:.3g}")
    assert plain["settled"]
    assert not falling["settled"] and falling.get("reversed")

    # 3 mV over 55 ns for a time constant of 0.5 us / ln(500) is 4.4 mV to come
    assert rising["remaining"] == pytest.approx(0.003 / half * spacing / math.log(500), rel=1e-3)
    assert not rising["settled"]
    assert still["settled"]


def test_small_reversal_after_a_large_drift_is_noise():
    # A bias that jumped 0.41 V and then moved 59 uV back, from an extracted run
    means, half, spacing = (-0.167417, 0.247331, 0.247272), 55e-9, 5e-7
    still = sweep.settle(means, 0.005, ((0.247273, 0.247271), half), spacing)
    moving = sweep.settle(means, 0.005, ((0.2475, 0.2470), half), spacing)
    print(f"still {still['remaining']:.3g}, moving {moving['remaining']:.3g}")
    assert still["settled"]

    # 0.5 mV over 55 ns for a time constant of 0.5 us is 4.5 mV to come
    assert moving["remaining"] == pytest.approx(0.0005 / half * spacing, rel=1e-3)
    assert not sweep.settle(means, 0.004, ((0.2475, 0.2470), half), spacing)["settled"]


def test_drifts_under_a_hundredth_of_the_tolerance_are_noise():
    assert sweep.settle((1.0, 1.00001, 1.000025), 0.002)["settled"]
    assert not sweep.settle((1.0, 1.00001, 1.00004), 0.002)["settled"]


# Design review cases

@pytest.mark.parametrize("case", ["review_creep", "review_overshoot"])
def test_design_review_cases_are_rejected(case, tmp_path, capsys):
    cases.main(["make_cases.py", str(tmp_path)])
    capsys.readouterr()
    status, output, _, figures = run(tmp_path / case, capsys)
    assert status != 0
    assert "step 1 unsettled on vout:" in output
    assert not figures


# Crossings

def test_crossing_reads_by_hand():
    result = sweep.power_range([-15, -12, -10, -8, -5], [10, 30, 31, 30, 10], 20)
    print(f"edges {result['lower']} and {result['upper']} dBm")
    assert result["lower"] == pytest.approx(-13.5, abs=1e-9)
    assert result["upper"] == pytest.approx(-6.5, abs=1e-9)
    assert result["width"] == pytest.approx(7.0, abs=1e-9)


@pytest.mark.parametrize("threshold, peak", [(20, 40), (0.8 * 40, 40)])
@pytest.mark.parametrize("edge", ["lower", "upper"])
def test_crossing_counts_a_step_just_above_the_threshold_as_inside(threshold, peak, edge):
    pins = [-20, -15, -10, -5, 0]
    for offset, crossed in ((0.01, False), (-0.01, True)):
        pces = [threshold - 5, peak - 5, peak, peak - 5, threshold - 5]
        pces[0 if edge == "lower" else -1] = threshold + offset
        result = sweep.power_range(pins, pces, threshold)
        print(f"threshold {threshold} %, {edge} step at {threshold + offset:.2f} %: width {result['width']}")
        if crossed:
            assert result["width"] is not None
        else:
            assert result["width"] is None
            assert result["open"] == edge
            assert result["bound"] == pytest.approx(15)


@pytest.mark.parametrize("pces, peak_dbm", [([15, 45, 25, 40, 10], -15), ([10, 40, 25, 45, 15], -5)])
def test_bigger_peak_wins_in_either_order(tmp_path, capsys, pces, peak_dbm):
    status, _, _, figures = run(staircase(tmp_path, [-20, -15, -10, -5, 0], pces), capsys)
    assert status == 0
    assert figures["pce_peak_pct"] == pytest.approx(45, abs=0.02)
    assert figures["pin_peak_dbm"] == pytest.approx(peak_dbm, abs=0.01)


def test_sweep_never_above_the_threshold_has_an_empty_range(tmp_path, capsys):
    folder = staircase(tmp_path, [-20, -15, -10, -5], [5, 12, 19.99, 8])
    status, output, _, figures = run(folder, capsys)
    assert status == 0
    assert figures["pr1_db"] == 0
    assert "pr1 is empty" in output
    assert figures["pr2_db"] > 0


def test_sweep_that_never_crosses_gives_a_bound(tmp_path, capsys):
    status, output, _, figures = run(staircase(tmp_path, [-20, -15, -10], [25, 40, 30]), capsys)
    assert status == 0
    assert "pr1_db" not in figures
    assert figures["pr1_db_lower_bound"] == pytest.approx(10, abs=0.01)
    assert "note: pr1 not crossed at the lower edge" in output
    assert figures["pr2_db"] > 0


# PIN against a hand calculation

def rc_pair(time, amplitude, ohms, farads):
    omega = 2 * math.pi * FREQUENCY
    voltage = amplitude * np.sin(omega * time)
    current = voltage / ohms + farads * amplitude * omega * np.cos(omega * time)
    return {"time": time, "vrfp": voltage, "vrfn": -voltage, "irfp": current, "irfn": -current,
            "vout": np.full(time.size, 1.0), "bias_s1_g1": np.full(time.size, 0.3)}


def test_pin_of_an_analytic_rc_pair(tmp_path):
    amplitude, ohms, farads, end = 0.5, 1e3, 100e-15, 90e-9
    step = {"index": 1, "end": end}
    chosen = settings(cycles=20, spacing=30e-9)
    cases.write_raw(tmp_path / "rc.raw", rc_pair(grid(0.0, end, np.random.default_rng(5), 200),
                                                amplitude, ohms, farads), "analytic RC pair")
    vectors = sweep.read_raw(tmp_path / "rc.raw")
    figures = sweep.step_figures(vectors, step, chosen)
    spectrum = sweep.fft_power(vectors, step, chosen)
    expected = amplitude ** 2 / ohms
    print(f"PIN {figures['pin_w']:.6e} W averaged, {spectrum:.6e} W from the spectrum, {expected:.6e} W by hand")
    assert figures["pin_w"] == pytest.approx(expected, rel=1e-3)
    assert spectrum == pytest.approx(expected, rel=1e-3)


DECK = """* antiphase RC pair in the pin sweep's raw format
Vp rfp 0 sin(0 {amplitude} 900meg)
Vn rfn 0 sin(0 -{amplitude} 900meg)
Rp rfp 0 {ohms}
Cp rfp 0 100f
Rn rfn 0 {ohms}
Cn rfn 0 100f
Vo out 0 1
Vb gate 0 0.3
.options method=gear
.control
set num_threads=1
tran 20p 200n 0 20p
set filetype=binary
let vrfp = v(rfp)
let vrfn = v(rfn)
let irfp = -i(vp)
let irfn = -i(vn)
let vout = v(out)
let bias_s1_g1 = v(gate)
write pin_sweep.raw vrfp vrfn irfp irfn vout bias_s1_g1
rusage all > pin_sweep.rusage
.endc
.end
"""


def test_pin_of_an_rc_pair_in_ngspice(tmp_path, capsys):
    amplitude, ohms = 0.5, 1e3
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / "pair.sp").write_text(DECK.format(amplitude=amplitude, ohms=ohms))
    result = subprocess.run(["ngspice", "-b", "pair.sp"], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    print(result.stdout[-1000:])
    assert result.returncode == 0, result.stderr
    cases.write_steps(tmp_path / "pin_sweep.steps", [(amplitude, 0.0, 200e-9)], RLOAD, FREQUENCY, 100, 40e-9)
    cases.write_checks(tmp_path / "pin_sweep.checks", [(amplitude, 0.0, 200e-9)])

    # Check the averaged PIN, then the whole script
    chosen, steps = sweep.read_steps(tmp_path / "pin_sweep.steps")
    figures = sweep.step_figures(sweep.read_raw(tmp_path / "pin_sweep.raw"), steps[0], chosen)
    print(f"PIN {figures['pin_w']:.6e} W from ngspice, {amplitude ** 2 / ohms:.6e} W by hand")
    assert figures["pin_w"] == pytest.approx(amplitude ** 2 / ohms, rel=5e-3)
    status, _, _, printed = run(tmp_path, capsys)
    assert status == 0
    assert printed["pce_fft_diff_pct"] < 0.5


# Bad inputs

def truncate(folder):
    path = folder / "pin_sweep.raw"
    path.write_bytes(path.read_bytes()[:-12])


def edit_raw(old, new):
    def edit(folder):
        path = folder / "pin_sweep.raw"
        path.write_bytes(path.read_bytes().replace(old, new, 1))
    return edit


def edit_steps(old, new):
    def edit(folder):
        path = folder / "pin_sweep.steps"
        path.write_text(path.read_text().replace(old, new, 1))
    return edit


def edit_checks(old, new):
    def edit(folder):
        path = folder / "pin_sweep.checks"
        path.write_text(path.read_text().replace(old, new, 1))
    return edit


def edit_usage(old, new):
    def edit(folder):
        path = folder / "pin_sweep.rusage"
        path.write_text(path.read_text().replace(old, new, 1))
    return edit


def rewrite(change):
    def edit(folder):
        vectors = sweep.read_raw(folder / "pin_sweep.raw")
        change(vectors)
        cases.write_raw(folder / "pin_sweep.raw", vectors, "edited staircase")
    return edit


def remove(name):
    return lambda folder: (folder / name).unlink()


def poison(vectors):
    vectors["vout"][100] = math.nan


def stall(vectors):
    vectors["time"][200] = vectors["time"][199]


def drop_biases(vectors):
    del vectors["bias_s1_g1"], vectors["bias_s3_g2"]


BAD = {
    "no steps file": (remove("pin_sweep.steps"), "no such file"),
    "no raw file": (remove("pin_sweep.raw"), "no such file"),
    "no usage file": (remove("pin_sweep.rusage"), "no such file"),
    "no checks file": (remove("pin_sweep.checks"), "no such file"),
    "empty checks file": (lambda folder: (folder / "pin_sweep.checks").write_text(""), "no check lines"),
    "garbled check": (edit_checks("check", "chekc"), "pin_sweep.checks:1"),
    "check verdict not 0 or 1": (edit_checks(" 1 0.25", " 3 0.25"), "settled must be 0 or 1"),
    "error line from the deck": (edit_steps("step 2", "error the settle check gave no verdict\nstep 2"),
                                 "unknown keyword error"),
    "no analysis time": (edit_usage("Total analysis", "Total matrix"), "0 lines"),
    "garbled analysis time": (edit_usage("= 12.5", "= soon"), "analysis time"),
    "truncated binary": (truncate, "binary block"),
    "header bad line": (edit_raw(b"Flags: real\n", b"Flags: real\nsomething odd\n"), "pin_sweep.raw:4"),
    "complex flags": (edit_raw(b"Flags: real", b"Flags: complex"), "only real"),
    "non-number": (edit_steps("rload 100000.0", "rload lots"), "pin_sweep.steps:2"),
    "unknown keyword": (edit_steps("cycles", "temperature 27\ncycles"), "pin_sweep.steps:3"),
    "step too short": (edit_steps("spacing 2e-08", "spacing 3e-08"), "pin_sweep.steps:6"),
    "steps not contiguous": (edit_steps(" 6e-08 1.2e-07", " 7e-08 1.2e-07"), "pin_sweep.steps:7"),
    "nan": (rewrite(poison), "vout is not finite"),
    "time stalls": (rewrite(stall), "time does not increase"),
    "no bias": (rewrite(drop_biases), "no vector bias_s1_g1 bias_s3_g2"),
    "no probes line": (edit_steps("probes bias_s1_g1 bias_s3_g2\n", ""), "no probes line"),
    "probe not a bias": (edit_steps("probes bias_s1_g1", "probes vout"), "pin_sweep.steps:5"),
}


@pytest.mark.parametrize("fault", list(BAD))
def test_bad_input_fails(tmp_path, capsys, fault):
    folder = staircase(tmp_path, [-20, -15], [20, 30])
    edit, says = BAD[fault]
    edit(folder)
    status, _, error, figures = run(folder, capsys)
    assert status != 0
    assert says in error
    assert not figures


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sweep.main([]) == sweep.EXIT_INPUT
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_unsettled_step_fails_and_names_it(tmp_path, capsys):
    ramp = {2: lambda local: 2e5 * local}
    status, output, _, figures = run(staircase(tmp_path, [-20, -15, -10], [20, 30, 25], ramp), capsys)
    assert status == sweep.EXIT_FAILED
    assert len(re.findall(r"^step \d: amplitude", output, re.MULTILINE)) == 3
    assert "step 2 unsettled on vout:" in output
    assert "step 1 unsettled" not in output and "step 3 unsettled" not in output
    assert not figures


# Whole script

def test_happy_path_prints_every_figure(tmp_path):
    folder = staircase(tmp_path, [-20, -15, -10, -5, 0, 5], [10, 30, 45, 50, 35, 15])
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT,
                            env=environment, timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    figures = {match.group(1): float(match.group(2))
               for match in map(FIGURE.match, result.stdout.splitlines()) if match}
    assert set(figures) == {"pce_peak_pct", "pin_peak_dbm", "pr1_db", "pr2_db", "pce_fft_diff_pct",
                            "steps", "checks", "simulated_us", "cpu_s"}
    assert figures["steps"] == 6
    assert figures["checks"] == 6
    assert figures["cpu_s"] == pytest.approx(12.5 + 6 * 0.25)

    # Edges at -17.5 and 3.75 dBm for 20 %, and -11.667 and -1.667 dBm for 40 %
    assert figures["pce_peak_pct"] == pytest.approx(50, abs=0.02)
    assert figures["pin_peak_dbm"] == pytest.approx(-5, abs=0.01)
    assert figures["pr1_db"] == pytest.approx(21.25, abs=0.01)
    assert figures["pr2_db"] == pytest.approx(10.0, abs=0.01)
    assert figures["pce_fft_diff_pct"] < 0.5
    for line in result.stdout.splitlines():
        assert FIGURE.match(line) or line.startswith(("note:", "step ")), line


# Settle checks during the run

def first_steps(folder, count, text=None):
    # Keep the settings and the first steps, as the deck has written them so far
    path = folder / "pin_sweep.steps"
    lines = (text or path.read_text()).splitlines()
    kept = [line for line in lines if not line.startswith("step ")]
    kept += [line for line in lines if line.startswith("step ")][:count]
    path.write_text("\n".join(kept) + "\n")
    return [line.split() for line in lines if line.startswith("step ")]


def test_check_gives_the_post_scripts_verdict_and_pce(tmp_path, capsys):
    ramp = {2: lambda local: 2e5 * local}
    folder = staircase(tmp_path, [-20, -15, -10], [20, 30, 25], ramp)
    whole = (folder / "pin_sweep.steps").read_text()
    steps = first_steps(folder, 0, whole)
    (folder / "pin_sweep.checks").unlink()
    chosen, _ = sweep.read_steps(folder / "pin_sweep.steps", need_steps=False)
    vectors = sweep.read_raw(folder / "pin_sweep.raw")
    for count, (_, _, _, start, end) in enumerate(steps):
        first_steps(folder, count, whole)
        assert sweep.main(["--check", start, end, str(folder)]) == 0
        text = (folder / "pin_sweep.verdict").read_text()
        values = [float(line.split()[-1]) for line in text.split("Values:\n")[1].splitlines()]
        step = {"index": count + 1, "start": float(start), "end": float(end)}
        expected = sweep.step_figures(vectors, step, chosen)["pce_pct"]
        assert values[0] == count + 1
        assert values[1] == (0 if count == 1 else 1)
        assert values[2] == pytest.approx(expected, rel=1e-9)
        if count != 1:
            assert values[2] == pytest.approx([20, 30, 25][count], abs=0.5)
    lines = (folder / "pin_sweep.checks").read_text().splitlines()
    assert [line.split()[3] for line in lines] == ["1", "0", "1"]
    assert all(float(line.split()[4]) > 0 for line in lines)


def test_ngspice_reads_the_verdict(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = staircase(tmp_path, [-20, -15], [20, 30])
    _, _, _, start, end = first_steps(folder, 1)[1]
    assert sweep.main(["--check", start, end, str(folder)]) == 0
    (folder / "read.sp").write_text(
        "* read the verdict\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nset home = $curplot\n"
        "set verdict = 2\nload pin_sweep.verdict\nset verdict = $&verdict_settled\n"
        "set judged = $&verdict_pce\nsetplot $home\nlet settled = $verdict\nlet pce = $judged\n"
        "echo \"read $&settled $&pce\"\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "read.sp"], capture_output=True, text=True, cwd=folder, timeout=60)
    found = re.findall(r"^read (\S+) (\S+)$", result.stdout, re.MULTILINE)
    assert found, result.stdout + result.stderr
    assert float(found[0][0]) == 1
    assert float(found[0][1]) == pytest.approx(30, abs=0.5)


def drop_one_bias(folder):
    vectors = sweep.read_raw(folder / "pin_sweep.raw")
    del vectors["bias_s3_g2"]
    cases.write_raw(folder / "pin_sweep.raw", vectors, "one probe short")


CHECK_BAD = {
    "a probe missing": (drop_one_bias, "no vector bias_s3_g2"),
    "no raw file": (lambda folder: (folder / "pin_sweep.raw").unlink(), "cannot read"),
    "garbled raw file": (truncate, "binary block"),
    "start not at the last step's end": (lambda folder: None, "not where step 1 ends"),
    "too short for its windows": (lambda folder: None, "too short"),
    "past the run": (lambda folder: None, "after the run"),
}


@pytest.mark.parametrize("fault", list(CHECK_BAD))
def test_check_bad_input_writes_no_verdict(tmp_path, capsys, fault):
    folder = staircase(tmp_path, [-20, -15], [20, 30])
    _, _, _, start, end = first_steps(folder, 1)[1]
    (folder / "pin_sweep.verdict").write_text("an old verdict")
    edit, says = CHECK_BAD[fault]
    edit(folder)
    if fault == "start not at the last step's end":
        start = repr(float(start) + 1e-9)
    if fault == "too short for its windows":
        end = repr(float(start) + 2 * SPACING)
    if fault == "past the run":
        end = repr(float(end) + 1e-9)
    assert sweep.main(["--check", start, end, str(folder)]) == sweep.EXIT_INPUT
    assert says in capsys.readouterr().err
    assert not (folder / "pin_sweep.verdict").exists()


def test_check_needs_a_start_and_an_end(capsys):
    assert sweep.main(["--check", "0"]) == sweep.EXIT_INPUT
    assert sweep.main(["--check", "0", "soon"]) == sweep.EXIT_INPUT
    assert "not a number" in capsys.readouterr().err
