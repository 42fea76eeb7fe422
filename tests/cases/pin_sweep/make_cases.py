#!/usr/bin/env python3
# Design review cases of the PIN sweep

import math
import sys
from pathlib import Path

import numpy as np

COMMAND = "python3 tests/cases/pin_sweep/make_cases.py"
FREQUENCY = 9e8
CYCLES = 100
SPACING = 5e-7
STEP = 1.2e-6
AMPLITUDE = 0.45
INPUT_OHMS = 4050.0
POINT_SPACING = 0.5e-9
CURRENTS = ("irfp", "irfn")


def write_raw(path, vectors, title, flags="real"):
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    lines = [f"Title: {title}", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    for index, name in enumerate(names):
        if name == "time":
            lines.append(f"\t{index}\ttime\ttime")
        elif name in CURRENTS:
            lines.append(f"\t{index}\ti({name})\tcurrent")
        else:
            lines.append(f"\t{index}\tv({name})\tvoltage")
    lines.append("Binary:")
    Path(path).write_bytes(("\n".join(lines) + "\n").encode("ascii") + table.astype("<f8").tobytes())


def write_steps(path, steps, rload, frequency=FREQUENCY, cycles=CYCLES, spacing=SPACING, comment=None,
                probes=("bias_s1_g1",)):
    lines = [f"# {comment}"] if comment else []
    lines += [f"frequency {frequency!r}", f"rload {rload!r}", f"cycles {cycles}", f"spacing {spacing!r}",
              "probes " + " ".join(probes)]
    for index, (amplitude, start, end) in enumerate(steps, start=1):
        lines.append(f"step {index} {amplitude!r} {start!r} {end!r}")
    Path(path).write_text("\n".join(lines) + "\n", encoding="ascii")


def write_usage(path, seconds=12.5):
    Path(path).write_text(f"Total elapsed time (seconds) = {seconds + 0.5} \n"
                          f"Total analysis time (seconds) = {seconds}\n", encoding="ascii")


def write_checks(path, steps, seconds=0.25):
    # One settled check at the end of each step, as the deck writes them
    lines = [f"check {start!r} {end!r} 1 {seconds}" for _, start, end in steps]
    Path(path).write_text("\n".join(lines) + "\n", encoding="ascii")


def inputs(time):
    # Drive both pins with in-phase voltage and current, so PIN is positive at any sampling
    voltage = AMPLITUDE * np.sin(2 * math.pi * FREQUENCY * time)
    return {"vrfp": voltage, "vrfn": -voltage, "irfp": voltage / INPUT_OHMS, "irfn": -voltage / INPUT_OHMS}


def time_points():
    # Keep the coarse points uniform, because jittered ones bias the averaged PIN at two points a cycle
    return np.linspace(0.0, STEP, int(round(STEP / POINT_SPACING)) + 1)


def creep_vout(time, rload):
    # Fit an exponential PCE to 25.0 % at 1 us, 16.5 % at 6 us and 12.8 % at 16 us
    ratio = (16.5 - 12.8) / (25.0 - 16.5)
    shrink = (-1 + math.sqrt(1 + 4 * ratio)) / 2
    constant = 5e-6 / math.log(1 / shrink)
    change = (25.0 - 16.5) / (1 - shrink)
    final = 25.0 - change
    pce = final + change * np.exp(-(time - 1e-6) / constant)
    pin = AMPLITUDE ** 2 / INPUT_OHMS
    return np.sqrt(pce / 100 * pin * rload), constant, final


def overshoot_vout(time):
    # Rise from rest to a 1.76 V peak at 0.89 us and fall to 0.93 V at 12 us
    decay, peak_time, peak, late = 3e-6, 0.89e-6, 1.76, 0.93

    def shape(rise):
        matrix = [[-math.exp(-peak_time / rise) / rise, math.exp(-peak_time / decay) / decay
                   - math.exp(-peak_time / rise) / rise], [1.0, math.exp(-12e-6 / decay)]]
        final, excess = np.linalg.solve(matrix, [0.0, late])
        return lambda t: final + excess * np.exp(-t / decay) - (final + excess) * np.exp(-t / rise)

    # Bisect on the rise time, below the 0.4 us where the fit turns singular
    low, high = 0.1e-6, 0.35e-6
    for _ in range(60):
        middle = (low + high) / 2
        if shape(middle)(peak_time) > peak:
            high = middle
        else:
            low = middle
    curve = shape((low + high) / 2)
    return curve(time), curve, decay


def write_case(folder, name, rload, time, vout, about):
    # Hold the gate bias still, so that VOUT alone must fail the step
    folder.mkdir(parents=True, exist_ok=True)
    vectors = {"time": time, **inputs(time), "vout": vout, "bias_s1_g1": np.full(time.size, 0.3)}
    title = f"design review case {name}, {about}, written by {COMMAND}"
    write_raw(folder / "pin_sweep.raw", vectors, title)
    write_steps(folder / "pin_sweep.steps", [(AMPLITUDE, 0.0, STEP)], rload, comment=f"written by {COMMAND}")
    write_usage(folder / "pin_sweep.rusage")
    write_checks(folder / "pin_sweep.checks", [(AMPLITUDE, 0.0, STEP)])
    print(f"case {name}: wrote {folder}, {(folder / 'pin_sweep.raw').stat().st_size} bytes of raw data")


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    folder = Path(argv[1])
    time = time_points()

    # Write the slow PCE creep at 100 kOhm
    vout, constant, final = creep_vout(time, 1e5)
    print(f"case creep: time constant {constant * 1e6:.3f} us, PCE tends to {final:.3f} %")
    write_case(folder / "review_creep", "creep", 1e5, time, vout,
               "PCE 25.0 % at 1 us falling to 12.8 % at 16 us into 100 kOhm")

    # Write the overshoot at 1 MOhm
    # The windows of this step straddle the peak, so its drift turns back.
    vout, curve, decay = overshoot_vout(time)
    dense = np.linspace(0, 3e-6, 30001)
    top = int(np.argmax(curve(dense)))
    print(f"case overshoot: peak {curve(dense)[top]:.4f} V at {dense[top] * 1e6:.3f} us, "
          f"{float(curve(12e-6)):.4f} V at 12 us")
    write_case(folder / "review_overshoot", "overshoot", 1e6, time, vout,
               "VOUT overshoot to 1.76 V falling to 0.93 V at 12 us into 1 MOhm")


if __name__ == "__main__":
    main(sys.argv)
