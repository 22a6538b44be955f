"""Plots of the datasheet, from the tables and waveform files that aroset datasheet leaves."""

import argparse
import csv
import pathlib
import statistics
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 80


def fail(message):
    print(f"plots: {message}", file=sys.stderr)
    sys.exit(1)


def table(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle, delimiter="\t"))
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    return rows


def numbers(path, columns):
    """Rows of a whitespace-separated waveform file, each with COLUMNS numbers."""
    rows = []
    try:
        lines = pathlib.Path(path).read_text().split("\n")
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != columns:
            fail(f"{path}:{number}: {len(words)} columns where {columns} are due")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            fail(f"{path}:{number}: not a number in {line.strip()!r}")
    if not rows:
        fail(f"{path}: no data")
    return rows


def labelled(pairs):
    found = []
    for pair in pairs:
        label, separator, path = pair.rpartition("=")
        if not separator:
            fail(f"{pair!r} is not LABEL=PATH")
        found.append((label, path))
    return found


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def vref_temperature(rows, out):
    corners = {}
    for row in rows:
        corners.setdefault(row["corner"], []).append((float(row["temp"]), float(row["vref_v"])))
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, points in corners.items():
        points.sort()
        axes.plot([t for t, _ in points], [v * 1e3 for _, v in points], label=corner, linewidth=1)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, out / "vref_temperature.png")


def vref_histogram(rows, out):
    values = [float(row["vref_v"]) * 1e3 for row in rows]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(values, bins=20)
    mean = statistics.mean(values)
    sigma = statistics.stdev(values)
    axes.set_title(f"{len(values)} samples, mean {mean:.2f} mV, sigma {sigma:.2f} mV", fontsize=9)
    axes.set_xlabel("VREF (mV)")
    axes.set_ylabel("Samples")
    save(figure, out / "vref_histogram.png")


def startup(files, out):
    figure, (ramp, zero) = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for label, path in files:
        rows = numbers(path, 3)
        time = [row[0] * 1e6 for row in rows]
        ramp.plot(time, [row[1] * 1e3 for row in rows], linewidth=0.7)
        zero.plot(time, [row[2] * 1e3 for row in rows], linewidth=0.7)
    for axes, title in ((ramp, "from a supply ramp"), (zero, "from the zero-current state")):
        axes.set_title(f"{title}, {len(files)} runs", fontsize=9)
        axes.set_xlabel("Time (us)")
        axes.grid(True, linewidth=0.3)
    ramp.set_ylabel("VREF (mV)")
    save(figure, out / "startup.png")


def psrr(files, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for label, path in files:
        rows = numbers(path, 2)
        axes.semilogx([row[0] for row in rows], [row[1] for row in rows], label=label, linewidth=1)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Supply rejection (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, out / "psrr.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", required=True)
    parser.add_argument("--curve", required=True)
    parser.add_argument("--samples", required=True)
    parser.add_argument("--startup", action="append", default=[])
    parser.add_argument("--psrr", action="append", default=[])
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    table(args.values)
    if curve := table(args.curve):
        vref_temperature(curve, out)
    if len(samples := table(args.samples)) >= 2:
        vref_histogram(samples, out)
    if args.startup:
        startup(labelled(args.startup), out)
    if args.psrr:
        psrr(labelled(args.psrr), out)


if __name__ == "__main__":
    main()
