import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CODES = range(8)
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
RC_CORNERS = ["typical", "high", "low"]
TEMPS = [-40.0, 27.0, 125.0]
SUPPLIES = [1.62, 1.8, 1.98]
# the crossing study sets RC against the process both ways at ss and ff
NEEDED_PAIRS = [("tt", "typical"), ("sf", "typical"), ("fs", "typical"),
                ("ss", "high"), ("ss", "low"), ("ff", "high"), ("ff", "low")]
SAMPLES = 500


class Bad(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise Bad(f"{where}: \"{text}\" is not a number") from None
    if not math.isfinite(value):
        raise Bad(f"{where}: \"{text}\" is not a finite number")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError:
        raise Bad(f"{path}: cannot read") from None


# figures and runs

def figures(path):
    found = {}
    for line in read_text(path).splitlines():
        if line.startswith("error: "):
            raise Bad(f"{path}: {line}")
        match = re.fullmatch(r"([a-z_0-9]+) = (\S*)", line)
        if match:
            name, value = match.groups()
            if name in found:
                raise Bad(f"{path}: {name} is printed twice")
            found[name] = number(value, f"{path}: {name}")
    return found


def figure(found, name, path):
    if name not in found:
        raise Bad(f"{path}: no {name}")
    return found[name]


def first_line(path, index, expected):
    lines = read_text(path).splitlines()
    if len(lines) <= index or lines[index].strip() != expected:
        raise Bad(f"{path}: line {index + 1} is not \"{expected}\"")


def check_run(folder):
    first_line(folder / "run.sp", 0, "* run at tt, 1.8 V, 27 C")
    first_line(folder / "cells.spice", 1, "* gain_cell, extracted by Magic")
    return figures(folder / "run.log")


def columns(path, names):
    lines = read_text(path).splitlines()
    if not lines or lines[0].split() != names:
        raise Bad(f"{path}: header is not \"{' '.join(names)}\"")
    table = [[] for _ in names]
    for number_of_line, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise Bad(f"{path}: line {number_of_line}: {len(fields)} fields, expected {len(names)}")
        for column, field in zip(table, fields):
            column.append(number(field, f"{path}: line {number_of_line}"))
    frequency = table[0]
    if len(frequency) < 2:
        raise Bad(f"{path}: fewer than two points")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise Bad(f"{path}: frequencies do not rise")
    if abs(frequency[-1] / 1e9 - 1) > 1e-6:
        raise Bad(f"{path}: sweep ends at {frequency[-1]:g} Hz, not 1 GHz")
    return table


def nearest(frequency, target):
    index = min(range(len(frequency)), key=lambda i: abs(math.log(frequency[i] / target)))
    if abs(frequency[index] / target - 1) > 1e-6:
        raise Bad(f"no point at {target:g} Hz")
    return index


def read_ac(run):
    folder = run / "spec" / "ac_curves" / "tt"
    found = check_run(folder)
    curves = {}
    for code in CODES:
        path = folder / f"ac_code{code}.dat"
        frequency, gain, phase = columns(path, ["frequency", "gain_db", "phase_deg"])
        if abs(frequency[0] - 1) > 1e-6:
            raise Bad(f"{path}: sweep starts at {frequency[0]:g} Hz, not 1 Hz")
        if code and frequency != curves[0][0]:
            raise Bad(f"{path}: frequencies differ from code 0")
        printed = figure(found, f"gain_db_code{code}", folder / "run.log")
        if abs(printed - gain[0]) > 1e-3:
            raise Bad(f"{path}: gain at 1 Hz is {gain[0]:g} dB, run.log prints {printed:g}")
        curves[code] = (frequency, gain, phase)
    return curves


def read_noise(run):
    folder = run / "spec" / "noise_curve" / "tt"
    found = check_run(folder)
    path = folder / "noise_top.dat"
    frequency, density = columns(path, ["frequency", "vn_nv"])
    if frequency[0] > 10 * (1 + 1e-6):
        raise Bad(f"{path}: sweep starts at {frequency[0]:g} Hz, above 10 Hz")
    if min(density) <= 0:
        raise Bad(f"{path}: a density is not positive")
    printed = figure(found, "vn_1meg_nv", folder / "run.log")
    try:
        at = density[nearest(frequency, 1e6)]
    except Bad as error:
        raise Bad(f"{path}: {error}") from None
    if abs(at / printed - 1) > 1e-4:
        raise Bad(f"{path}: density at 1 MHz is {at:g} nV/rtHz, run.log prints {printed:g}")
    return frequency, density, printed


# study tables

def read_table(path, header):
    lines = read_text(path).splitlines()
    metadata = {}
    start = 0
    while start < len(lines) and lines[start].startswith("#"):
        match = re.fullmatch(r"# (command|commit): (\S.*)", lines[start])
        if match:
            if match[1] in metadata:
                raise Bad(f"{path}: line {start + 1}: a second \"# {match[1]}:\" line")
            metadata[match[1]] = match[2].strip()
        start += 1
    for key in ("command", "commit"):
        if key not in metadata:
            raise Bad(f"{path}: no \"# {key}:\" line")
    rows = list(csv.reader(lines[start:]))
    if not rows or rows[0] != header:
        raise Bad(f"{path}: header is not \"{','.join(header)}\"")
    records = []
    for number_of_line, row in enumerate(rows[1:], start + 2):
        if len(row) != len(header):
            raise Bad(f"{path}: line {number_of_line}: {len(row)} fields, expected {len(header)}")
        records.append((number_of_line, dict(zip(header, row))))
    return metadata, records


def read_offsets(path):
    metadata, records = read_table(path, ["bench", "figure", "corner", "seed", "value"])
    samples = {}
    for line, record in records:
        where = f"{path}: line {line}"
        seed = record["seed"]
        if not seed.isdigit():
            raise Bad(f"{where}: seed \"{seed}\" is not a whole number")
        value = number(record["value"], where)
        if (record["bench"], record["figure"], record["corner"]) == ("offset", "vos_mv", "tt"):
            if seed in samples:
                raise Bad(f"{where}: seed {seed} is given twice")
            samples[seed] = value
    if len(samples) != SAMPLES:
        raise Bad(f"{path}: {len(samples)} tt samples of offset.vos_mv, expected {SAMPLES}")
    return metadata, list(samples.values())


def read_crossings(path):
    metadata, records = read_table(path, ["process", "rc", "temp", "vdd", "row", "value", "unit"])
    gains = {}
    for line, record in records:
        where = f"{path}: line {line}"
        if record["process"] not in PROCESSES:
            raise Bad(f"{where}: unknown process \"{record['process']}\"")
        if record["rc"] not in RC_CORNERS:
            raise Bad(f"{where}: unknown RC corner \"{record['rc']}\"")
        temp = number(record["temp"], where)
        vdd = number(record["vdd"], where)
        value = number(record["value"], where)
        if temp not in TEMPS:
            raise Bad(f"{where}: temperature {record['temp']} is off the grid")
        if vdd not in SUPPLIES:
            raise Bad(f"{where}: supply {record['vdd']} is off the grid")
        if record["row"] != "gain_top":
            continue
        if record["unit"] != "dB":
            raise Bad(f"{where}: gain_top in \"{record['unit']}\", not dB")
        key = (record["process"], record["rc"], temp, vdd)
        if key in gains:
            raise Bad(f"{where}: gain_top at {describe(key)} is given twice")
        gains[key] = value
    pairs = sorted({key[:2] for key in gains} | set(NEEDED_PAIRS),
                   key=lambda pair: (PROCESSES.index(pair[0]), RC_CORNERS.index(pair[1])))
    for process, rc in pairs:
        for temp in TEMPS:
            for vdd in SUPPLIES:
                if (process, rc, temp, vdd) not in gains:
                    raise Bad(f"{path}: no gain_top at {describe((process, rc, temp, vdd))}")
    return metadata, pairs, gains


def describe(key):
    process, rc, temp, vdd = key
    return f"{process} {rc} RC {temp:g} C {vdd:g} V"


def limit(limits, name, side):
    try:
        table = tomllib.loads(read_text(limits))
    except tomllib.TOMLDecodeError as error:
        raise Bad(f"{limits}: {error}") from None
    rows = [row for row in table.get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or not isinstance(rows[0].get(side), (int, float)):
        raise Bad(f"{limits}: no {side} for row {name}")
    return float(rows[0][side])


def commit_of_checkout():
    try:
        return subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"],
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise Bad(f"git describe: {error}") from None


# drawing

def draw(data, outdir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    outdir.mkdir(parents=True, exist_ok=True)
    drawn = []

    def save(figure, name):
        partial = outdir / (name + ".part")
        figure.savefig(partial, format="png", dpi=100, metadata={"Software": None})
        plt.close(figure)
        drawn.append((partial, outdir / name))

    # gain and phase
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 6))
    for code, (frequency, gain, phase) in data["ac"].items():
        upper.semilogx(frequency, gain, label=f"code {code}")
        lower.semilogx(frequency, phase, label=f"code {code}")
    upper.set_ylabel("gain (dB)")
    lower.set_ylabel("phase (degrees)")
    lower.set_xlabel("frequency (Hz)")
    upper.set_title("Gain cell, extracted, tt, 1.8 V, 27 C, 1 pF load")
    upper.legend(ncol=2, loc="lower left")
    figure.tight_layout()
    save(figure, "gain_phase.png")

    # noise
    frequency, density, at_1meg = data["noise"]
    figure, axes = plt.subplots(figsize=(7, 4.5))
    axes.loglog(frequency, density, label="code 7")
    axes.plot([1e6], [at_1meg], "o", color="C0")
    axes.annotate(f"{at_1meg:.1f} nV/rtHz", (1e6, at_1meg), textcoords="offset points",
                  xytext=(6, -14))
    axes.plot([1e6], [data["noise_limit"]], "v", color="C3", markersize=8,
              label=f"noise_top limit, {data['noise_limit']:g} nV/rtHz at 1 MHz")
    axes.hlines(data["noise_limit"], 3e5, 3e6, color="C3")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title("Gain cell input-referred noise, extracted, top code, tt, 1.8 V, 27 C")
    axes.legend(loc="upper right")
    figure.tight_layout()
    save(figure, "noise.png")

    # offset samples
    samples = data["offsets"]
    mean, sigma = statistics(samples)
    figure, axes = plt.subplots(figsize=(7, 4.5))
    axes.hist(samples, bins=30, color="C0", edgecolor="white")
    axes.set_xlabel("input offset voltage (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Gain cell offset over {len(samples)} mismatch samples, tt")
    axes.text(0.02, 0.96, f"mean {mean:.3f} mV\nsigma {sigma:.3f} mV\nsigma limit {data['offset_limit']:g} mV",
              transform=axes.transAxes, va="top", bbox={"facecolor": "white", "edgecolor": "0.7"})
    figure.tight_layout()
    save(figure, "offset_histogram.png")

    # top gain over the crossings
    pairs, gains = data["pairs"], data["gains"]
    figure, panels = plt.subplots(1, len(SUPPLIES), sharey=True, figsize=(9, 4.5))
    colours = {process: f"C{index}" for index, process in enumerate(PROCESSES)}
    dashes = {"typical": "-", "high": "--", "low": ":"}
    for axes, vdd in zip(panels, SUPPLIES):
        for process, rc in pairs:
            axes.plot(TEMPS, [gains[(process, rc, temp, vdd)] for temp in TEMPS], dashes[rc],
                      marker="o", markersize=3, color=colours[process], label=f"{process}, {rc} RC")
        axes.axhline(data["gain_limit"], color="black", linestyle="-.", linewidth=1.5,
                     label=f"gain_top limit, {data['gain_limit']:g} dB")
        axes.set_title(f"{vdd:g} V")
        axes.set_xticks(TEMPS)
        axes.set_xlabel("temperature (C)")
    panels[0].set_ylabel("top-code gain (dB)")
    handles, labels = panels[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=4, frameon=False)
    figure.suptitle("Gain cell top-code gain over process, RC, temperature and supply")
    figure.tight_layout(rect=(0, 0.14, 1, 1))
    save(figure, "gain_top_crossings.png")

    for partial, final in drawn:
        os.replace(partial, final)


def statistics(samples):
    mean = sum(samples) / len(samples)
    sigma = math.sqrt(sum((sample - mean) ** 2 for sample in samples) / (len(samples) - 1))
    return mean, sigma


def captions(data, run):
    simulated = f"signoff sim signoff/studies.toml ac_curves noise_curve --corner tt -j 2 --out {run} (make plots)"
    commit = data["checkout_commit"]
    offsets, crossings = data["offsets_metadata"], data["crossings_metadata"]
    mean, sigma = statistics(data["offsets"])
    return [
        f"gain_phase.png: {simulated}, commit {commit}",
        f"noise.png: {simulated}, commit {commit}, density at 1 MHz {data['noise'][2]:g} nV/rtHz",
        f"offset_histogram.png: {offsets['command']}, commit {offsets['commit']}, "
        f"{len(data['offsets'])} samples, mean {mean:.4f} mV, sigma {sigma:.4f} mV",
        f"gain_top_crossings.png: {crossings['command']}, commit {crossings['commit']}, "
        f"{len(data['pairs'])} process and RC pairs",
    ]


def main(arguments):
    check_only = arguments[:1] == ["--check"]
    if check_only:
        arguments = arguments[1:]
    limits = ROOT / "signoff" / "filpair.limits.toml"
    if arguments[:1] == ["--limits"] and len(arguments) > 1:
        limits = Path(arguments[1])
        arguments = arguments[2:]
    if len(arguments) != 4:
        sys.exit("usage: plots.py [--check] [--limits FILE] RUN CROSSINGS_CSV MONTE_CARLO_CSV OUTDIR")
    run, crossings, monte_carlo, outdir = (Path(argument) for argument in arguments)

    # every input is read and checked before anything is drawn
    try:
        data = {"ac": read_ac(run), "noise": read_noise(run)}
        data["offsets_metadata"], data["offsets"] = read_offsets(monte_carlo)
        data["crossings_metadata"], data["pairs"], data["gains"] = read_crossings(crossings)
        data["noise_limit"] = limit(limits, "noise_top", "max")
        data["gain_limit"] = limit(limits, "gain_top", "min")
        data["offset_limit"] = limit(limits, "offset_sigma", "max")
        data["checkout_commit"] = commit_of_checkout()
    except Bad as error:
        sys.exit(f"plots: {error}")

    if not check_only:
        try:
            draw(data, outdir)
        finally:
            for partial in outdir.glob("*.png.part"):
                partial.unlink()
    for line in captions(data, run):
        print(line)


if __name__ == "__main__":
    main(sys.argv[1:])
