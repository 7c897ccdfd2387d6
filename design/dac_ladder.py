#!/usr/bin/env python3
"""Ladder DAC writer"""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from aitlo8.duty import crossings  # noqa: E402
GRADING = HERE / "dac_grading.csv"

REPLICA = "w=28.16u l=0.7u ng=32"
UNIT = "w=0.88u l=0.7u"
PERMANENT_UNITS = 4.5
LADDER_OHM = 60e3
TAPS = 32
OHM_PER_UM = 256.9
CONTACT_OHM = 70.0

# Delay budget of one DAC step on the 100 MHz bank word
# The upper taps step further, so that the span of D covers the step from bank word 1 to word 0.
# The lower taps keep the fine step, and every 800 MHz trim of CI lands on them, because a step
# moves the duty most there.
STEP_RATIO = 1.008
FINE_STEPS = 16
UPPER_STEP_RATIO = 1.011
GRADING_WORD = 1
SWEEP_FRACTIONS = np.linspace(0.0, 0.28, 15)
CALIBRATION_WORDS = (0, 1, 2)

CORNERS = {
    "tt": ("tt", 1.2, 27, "typ", "typ"),
    "slow": ("ss", 1.08, -20, "wcs", "wcs"),
    "fast": ("ff", 1.32, 85, "bcs", "bcs"),
}

PERIOD = 4e-9


def corner_header(corner):
    process, vdd, temp, res, cap = CORNERS[corner]
    return [f".lib cornerMOSlv.lib mos_{process}", f".lib cornerRES.lib res_{res}",
            f".lib cornerCAP.lib cap_{cap}", f".temp {temp}", f".param vdd={vdd}", ".options method=gear"]


def ladder_ends(corner, folder):
    """Servo output and replica node, the two ends of the ladder, at the corner."""
    lines = [f"* ladder ends at {corner}", *corner_header(corner), f".include {HERE / 'servo.sp'}",
             "Vdd vdd 0 {vdd}", "Xservo base base vdd 0 servo",
             f"Xreplica top top vdd vdd sg13_lv_pmos {REPLICA}",
             f"XRladder top base 0 rppd w=1u l={(LADDER_OHM - CONTACT_OHM) / OHM_PER_UM:.2f}u",
             ".control", "set num_threads=1", "op", 'echo "base_volts = $&v(base)"',
             'echo "replica_volts = $&v(top)"', ".endc", ".end"]
    log = simulate(folder, f"ladder_{corner}.sp", lines)
    found = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in log.splitlines()
             if line.startswith(("base_volts", "replica_volts"))}
    if set(found) != {"base_volts", "replica_volts"}:
        raise RuntimeError(f"the ladder deck at {corner} did not report both ends")
    return found["base_volts"], found["replica_volts"]


def unit_ohms(corner, volts, folder):
    """Resistance of one triode unit at each gate voltage, 50 mV across it."""
    lines = [f"* triode unit at {corner}", *corner_header(corner), "Vdd vdd 0 {vdd}"]
    for index, gate in enumerate(volts):
        lines += [f"Vgate{index} gate{index} 0 {gate:.6f}", f"Vdrain{index} drain{index} 0 {{vdd-0.05}}",
                  f"Xunit{index} drain{index} gate{index} vdd vdd sg13_lv_pmos {UNIT}"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f'echo "unit_{index} = $&i(vdrain{index})"' for index in range(len(volts))]
    lines += [".endc", ".end"]
    log = simulate(folder, f"unit_{corner}.sp", lines)
    found = {}
    for line in log.splitlines():
        if line.startswith("unit_"):
            name, value = line.split("=")
            found[int(name.strip()[5:])] = 0.05 / abs(float(value))
    if len(found) != len(volts):
        raise RuntimeError(f"the triode deck at {corner} did not report every gate voltage")
    return [found[index] for index in range(len(volts))]


def pwl(values):
    """Piecewise-linear source that takes value i from (2 i + 1.05) periods on."""
    segments = [f"0 {values[0]}"]
    for index in range(1, len(values)):
        change = (2 * index + 1.05) * PERIOD
        segments += [f"{change - 20e-12:.6g} {values[index - 1]}", f"{change:.6g} {values[index]}"]
    return "pwl(" + " ".join(segments) + ")"


def delay_deck(corner, points, out):
    """The delay array from real edges, loaded by eight mixer cells, one (word, vdac) point every two periods."""
    vdd = CORNERS[corner][1]
    lines = [f"* delay sweep at {corner}", *corner_header(corner)]
    lines += [f".include {HERE / name}" for name in ("delay_array.sp", "mixer.sp", "replica.sp")]
    lines += ["Vdd vdd 0 {vdd}", "Ibias 0 ibias 100u", "Xreplica ibias vgate vgate vbias vdd 0 replica",
              "Vbbmean bbmean 0 {vdd/2}"]
    lines.append(f"Vdac vdac 0 {pwl([f'{volts:.6f}' for _, volts in points])}")
    for bit in range(5):
        lines.append(f"Vs{bit} s{bit} 0 {pwl([f'{vdd:g}' if (word >> bit) & 1 else '0' for word, _ in points])}")

    # Phase drivers sized as the divider's output buffer
    for k in range(8):
        lines += [f"Vin{k} in{k} 0 pulse({{vdd}} 0 {k * PERIOD / 8:.6g} 40p 40p {PERIOD / 2 - 40e-12:.6g} {PERIOD:.6g})",
                  f"XMPA{k} mid{k} in{k} vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1",
                  f"XMNA{k} mid{k} in{k} 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1",
                  f"XMPB{k} ph{k} mid{k} vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2",
                  f"XMNB{k} ph{k} mid{k} 0 0 sg13_lv_nmos w=2u l=0.13u ng=1",
                  f"XCwire{k} lo{k} 0 cparasitic c=20f",
                  f"Rbb{k} bbmean bb{k} 1k",
                  f"Xmixer{k} lo{k} bb{k} bb{(k + 4) % 8} arm{k} armn{k} vbias 0 mixer",
                  f"Varm{k} vdd arm{k} 0", f"Varmn{k} vdd armn{k} 0"]
    lines.append("Xdelay ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdac s0 s1 s2 s3 s4 vdd 0 "
                 "delay_array")
    probes = " ".join([f"i(varm{k})" for k in range(8)] + [f"v(ph{k})" for k in range(8)])
    step = PERIOD / 256
    stop = (2 * len(points) + 1.1) * PERIOD
    lines += [".control", "set num_threads=1", f"save {probes}", f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
              f"wrdata {out} {probes}", ".endc", ".end"]
    return lines


def rising_skew(path, points, vdd):
    """Rising minus falling delay from each phase to its arm current, mean of the eight phases, in ps."""
    data = np.loadtxt(path)
    time = data[:, 0]
    arms = [np.abs(data[:, 2 * k + 1]) for k in range(8)]
    phases = [data[:, 2 * (8 + k) + 1] for k in range(8)]
    skews = []
    for index in range(len(points)):
        begin, end = (2 * index + 1.3) * PERIOD, (2 * index + 2.3) * PERIOD
        inside = (time >= begin - 0.1 * PERIOD) & (time <= (2 * index + 3.05) * PERIOD)
        phase_skews = []
        for k in range(8):
            current = arms[k][inside]
            level = np.median(current[current > 0.5 * current.max()]) / 2
            arm_rises, arm_falls = crossings(time[inside], current, level)
            ph_rises, ph_falls = crossings(time[inside], phases[k][inside], vdd / 2)
            ph_rises = ph_rises[(ph_rises >= begin) & (ph_rises < end)]
            ph_falls = ph_falls[(ph_falls >= begin) & (ph_falls < end)]
            if len(ph_rises) != 1 or len(ph_falls) != 1:
                raise RuntimeError(f"point {points[index]}: phase {k} has no single edge pair")
            later_rises = arm_rises[arm_rises > ph_rises[0]]
            later_falls = arm_falls[arm_falls > ph_falls[0]]
            if not len(later_rises) or not len(later_falls) or later_rises[0] > ph_rises[0] + 0.7 * PERIOD:
                raise RuntimeError(f"point {points[index]}: phase {k} lost its pulse")
            phase_skews.append((later_rises[0] - ph_rises[0]) - (later_falls[0] - ph_falls[0]))
        skews.append(1e12 * float(np.mean(phase_skews)))
    return skews


def simulate(folder, name, lines):
    deck = folder / name
    deck.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode or any(word in text.lower() for word in ("error", "too small", "aborted")):
        raise RuntimeError(f"{deck}: ngspice failed\n{text[-2000:]}")
    return text


def sweep_corner(corner, folder):
    print(f"# sweeping {corner}", file=sys.stderr, flush=True)
    base, replica = ladder_ends(corner, folder)
    volts = [float(base + fraction * (replica - base)) for fraction in SWEEP_FRACTIONS]
    ohms = unit_ohms(corner, volts, folder)

    # Calibration words first, then the grading word from strong to weak
    points = [(word, base) for word in reversed(CALIBRATION_WORDS)] + [(GRADING_WORD, gate) for gate in volts]
    out = folder / f"delay_{corner}.txt"
    simulate(folder, f"delay_{corner}.sp", delay_deck(corner, points, out))
    skews = rising_skew(out, points, CORNERS[corner][1])
    rows = [(corner, word, 0.0, base, skew, "") for (word, _), skew in zip(points, skews[:len(CALIBRATION_WORDS)])]
    rows += [(corner, GRADING_WORD, float(fraction), gate, skew, unit)
             for fraction, gate, skew, unit in zip(SWEEP_FRACTIONS, volts, skews[len(CALIBRATION_WORDS):], ohms)]
    return rows


def sweep():
    folder = Path(tempfile.mkdtemp(prefix="dac_grading_"))
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        found = list(pool.map(lambda corner: sweep_corner(corner, folder), CORNERS))
    with GRADING.open("w", newline="") as handle:
        handle.write("# Written by design/dac_ladder.py --sweep from the delay array, eight mixer cells and phase\n"
                     "# drivers at each corner, with vdac forced between the servo output and the replica node;\n"
                     "# regenerate it after any change to the array, the servo or the replica.\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "word", "fraction", "vdac_v", "skew_ps", "unit_ohm"])
        for rows in found:
            for corner, word, fraction, gate, skew, unit in rows:
                writer.writerow([corner, word, f"{fraction:.4f}", f"{gate:.6f}", f"{skew:.3f}",
                                 f"{unit:.2f}" if unit != "" else ""])
    print(f"# wrote {GRADING.name}", file=sys.stderr)


def read_grading():
    if not GRADING.is_file():
        raise SystemExit(f"{GRADING} is missing; run design/dac_ladder.py --sweep")
    table = {}
    with GRADING.open() as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            table.setdefault(row["corner"], []).append(row)
    if set(table) != set(CORNERS):
        raise SystemExit(f"{GRADING} lacks a corner: it holds {sorted(table)}")
    return table


def delay_targets(first):
    """Resistance-dependent delay of every tap, from the delay at the servo output."""
    ratios = [STEP_RATIO if step <= FINE_STEPS else UPPER_STEP_RATIO for step in range(1, TAPS)]
    return first * np.cumprod([1.0] + ratios)


def grade(rows):
    """Fixed skew, the resistance-dependent delay against the vdac fraction, and its slope against resistance."""
    calibration = {int(row["word"]): float(row["skew_ps"]) for row in rows if row["unit_ohm"] == ""}
    sweep_rows = [row for row in rows if row["unit_ohm"] != ""]
    if sorted(calibration) != sorted(CALIBRATION_WORDS) or len(sweep_rows) < 4:
        raise SystemExit(f"{GRADING}: a corner's rows are incomplete")

    # Fit skew = fixed + k / (P + S) on the calibration words
    inverse = np.array([1.0 / (PERMANENT_UNITS + word) for word in CALIBRATION_WORDS])
    skew = np.array([calibration[word] for word in CALIBRATION_WORDS])
    slope, fixed = np.polyfit(inverse, skew, 1)

    fraction = np.array([float(row["fraction"]) for row in sweep_rows])
    delay = np.array([float(row["skew_ps"]) for row in sweep_rows]) - fixed
    unit = np.array([float(row["unit_ohm"]) for row in sweep_rows])
    if np.any(np.diff(delay) <= 0):
        raise SystemExit(f"{GRADING}: the delay does not rise with vdac")
    span = delay <= delay_targets(delay[0])[-1] * 1.05
    sensitivity = np.polyfit(np.log(unit[span]), np.log(delay[span]), 1)[0]
    return fixed, fraction, delay, sensitivity


def main():
    parser = argparse.ArgumentParser(description="Writes dac.sp from the committed delay grading")
    parser.add_argument("--sweep", action="store_true", help="simulate the delay grading first (minutes)")
    if parser.parse_args().sweep:
        sweep()
    table = read_grading()
    graded = {corner: grade(rows) for corner, rows in table.items()}
    for corner, (fixed, _, delay, sensitivity) in graded.items():
        print(f"# {corner}: fixed skew {fixed:.1f} ps, delay at the servo output {delay[0]:.1f} ps, "
              f"log slope against resistance {sensitivity:.2f}", file=sys.stderr)

    # Grade at the corner whose delay is steepest against resistance
    corner = max(graded, key=lambda name: graded[name][3])
    fixed, fraction, delay, sensitivity = graded[corner]
    targets = delay_targets(delay[0])
    if targets[-1] > delay[-1]:
        raise SystemExit(f"the sweep at {corner} ends below the top tap's delay")

    # Smooth the sweep with a cubic in log delay, so that simulation noise leaves no uneven segment
    used = fraction <= np.interp(targets[-1], delay, fraction) + 2 * (fraction[1] - fraction[0])
    law = np.poly1d(np.polyfit(fraction[used], np.log(delay[used]), 3))
    fine = np.linspace(0.0, fraction[used][-1], 4001)
    if np.any(np.diff(law(fine)) <= 0):
        raise SystemExit(f"the smoothed delay at {corner} does not rise with vdac")
    taps = np.interp(np.log(targets), law(fine), fine)
    taps[0] = 0.0
    segments = np.diff(np.append(taps, 1.0)) * LADDER_OHM

    lines = [
        "* Ladder DAC on the triode replica",
        "* Written by design/dac_ladder.py from dac_grading.csv; edit the script, not this file.",
        "",
        ".subckt dac d0 d1 d2 d3 d4 vdac vservo vdd vss",
        "",
        "* Replica of the triode bank",
        f"XMreplica replica replica vdd vdd sg13_lv_pmos {REPLICA} ; 32 triode units, "
        "the ladder current keeps it near threshold",
        "",
        "* The ladder hangs from the servo output, so every tap divides the overdrive left above it.",
        "",
        f"* Ladder graded at {corner} on bank word {GRADING_WORD}: {100 * (STEP_RATIO - 1):.1f} % of the "
        f"resistance-dependent rise a step up to tap {FINE_STEPS}, {100 * (UPPER_STEP_RATIO - 1):.1f} % above",
    ]
    for index, ohms in enumerate(segments):
        lower = "vservo" if index == 0 else f"tap{index}"
        if index + 1 == TAPS:
            length = (ohms - 2 * CONTACT_OHM) / (2 * OHM_PER_UM)
            lines.append(f"XRtop {lower} replica vss rppd w=0.5u l={length:.2f}u ; {ohms:.0f} Ohm above the last tap")
        else:
            length = (ohms - CONTACT_OHM) / OHM_PER_UM
            lines.append(f"XRstep{index} {lower} tap{index + 1} vss rppd w=1u l={length:.2f}u ; {ohms:.0f} Ohm, "
                         "one delay step")

    lines += ["", "* Bit complements"]
    for bit in range(5):
        lines += [f"XMPinv{bit} d{bit}_n d{bit} vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static, minimum size",
                  f"XMNinv{bit} d{bit}_n d{bit} vss vss sg13_lv_nmos w=0.3u l=0.13u ; static, minimum size"]

    # Selection tree, least significant bit at the leaves
    # Every tap lies at least 0.6 V below vdd, where a PMOS half would barely conduct, so the tree is NMOS alone.
    nodes = ["vservo"] + [f"tap{index}" for index in range(1, TAPS)]
    for bit in range(5):
        lines += ["", f"* Tree level {bit}"]
        merged = []
        for pair in range(len(nodes) // 2):
            out = "vdac" if bit == 4 else f"level{bit + 1}_{pair}"
            for choice, node in enumerate(nodes[2 * pair:2 * pair + 2]):
                on = f"d{bit}" if choice else f"d{bit}_n"
                lines.append(f"XMsel{bit}_{2 * pair + choice} {node} {on} {out} vss sg13_lv_nmos w=2u l=0.13u ; "
                             "wide, because the servo lifts the taps and the tree sets vdac's settling")
            merged.append(out)
        nodes = merged
    lines += ["", ".ends dac"]
    (HERE / "dac.sp").write_text("\n".join(lines) + "\n")
    print(f"# wrote dac.sp: graded at {corner}, top tap at {taps[-1]:.4f} of the replica", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
