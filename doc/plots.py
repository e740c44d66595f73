# Draws the datasheet's plots from simulation output; `make plots` runs it.
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

WIDTH_IN = 6.4
HEIGHT_IN = 3.6
DPI = 100


def read_wrdata(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [list(map(float, line.split())) for line in handle if line.strip()]
    if not rows or len(rows[0]) != len(names):
        sys.exit(f"{path}: no waveform data")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def save(figure, path, run):
    figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    print(f"wrote {path}")


# BOUNCED READ
def bounced_read(data_file, path, run):
    wave = read_wrdata(data_file)
    time_ns = [value * 1e9 for value in wave["time"]]
    panels = [
        [("v(vdd)", "vdd"), ("v(vss)", "vss"), ("v(bl)", "bl"), ("v(blb)", "blb"), ("v(sae)", "sae")],
        [("v(xdut.inl)", "inl"), ("v(xdut.inr)", "inr"), ("v(xdut.outl)", "outl"), ("v(xdut.outr)", "outr")],
        [("v(s_n)", "s_n"), ("v(r_n)", "r_n"), ("v(q)", "sa_q")],
    ]
    figure, axes = plt.subplots(len(panels), 1, sharex=True, figsize=(WIDTH_IN, 2 * HEIGHT_IN))
    for panel, traces in zip(axes, panels):
        for name, label in traces:
            panel.plot(time_ns, wave[name], label=label, linewidth=1)
        panel.set_ylabel("V")
        panel.legend(ncol=len(traces), fontsize=7, loc="best")
        panel.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (ns)")
    axes[-1].set_xlim(8.0, time_ns[-1])
    axes[0].set_title("30 mV read, both rails bounced by 100 mV at sense enable", fontsize=10)
    save(figure, path, run)


# OFFSET HISTOGRAM
def offset_histogram(bench_folder, point, path, run):
    samples = []
    for log in glob.glob(os.path.join(bench_folder, "*_sample_*", "command.log")):
        with open(log) as handle:
            found = re.findall(r"^offset_mv = (\S+)$", handle.read(), re.MULTILINE)
        if len(found) != 1:
            sys.exit(f"{log}: no single offset_mv")
        samples.append(float(found[0]))
    if len(samples) != 30:
        sys.exit(f"{bench_folder}: {len(samples)} offset samples, 30 expected")
    mean = sum(samples) / len(samples)
    sigma = (sum((value - mean) ** 2 for value in samples) / (len(samples) - 1)) ** 0.5
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    axes.hist(samples, bins=12, color="0.6", edgecolor="black")
    axes.set_xlabel("input-referred offset after auto-zero (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"30 fixed-seed samples at {point}: mean {mean:.2f} mV, sigma {sigma:.2f} mV", fontsize=10)
    save(figure, path, run)


# DELAY AGAINST SPLIT
# A decision line of a model parameter file holds the value read, the split beyond
# the threshold, the preamplifier output, the StrongARM time and the latch time.
def delay_against_split(path, run, corner_files):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    for entry in corner_files:
        corner, table = entry.split("=", 1)
        worst = {}
        with open(table) as handle:
            for line in handle:
                fields = line.split()
                if fields and fields[0] == "decision":
                    if len(fields) != 6:
                        sys.exit(f"{table}: garbled decision line: {line.strip()}")
                    split_mv = float(fields[2])
                    delay_ns = float(fields[4]) + float(fields[5])
                    worst[split_mv] = max(delay_ns, worst.get(split_mv, 0.0))
        if len(worst) < 2:
            sys.exit(f"{table}: no decision table")
        splits = sorted(worst)
        axes.plot(splits, [worst[split] for split in splits], marker="o", markersize=3, label=corner)
    axes.set_xscale("log")
    axes.set_xlabel("bitline split beyond the threshold (mV)")
    axes.set_ylabel("sense enable to latch output (ns)")
    axes.set_title("Decision time of the extracted core, worse of the two values", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, path, run)


if __name__ == "__main__":
    kind = sys.argv[1] if len(sys.argv) > 1 else ""
    if kind == "bounced-read" and len(sys.argv) == 5:
        bounced_read(*sys.argv[2:])
    elif kind == "offset" and len(sys.argv) == 6:
        offset_histogram(*sys.argv[2:])
    elif kind == "delay" and len(sys.argv) >= 5:
        delay_against_split(sys.argv[2], sys.argv[3], sys.argv[4:])
    else:
        sys.exit("usage: plots.py bounced-read DATA PNG RUN | offset BENCH_FOLDER POINT PNG RUN | delay PNG RUN CORNER=PARAMETERS...")
