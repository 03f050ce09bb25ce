"""Draws the datasheet's curves from the runs that `make plots` leaves in build/plots."""
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hayret import measure, stimulus  # noqa: E402

FIGURE = {"figsize": (6.4, 3.6), "dpi": 110}
CORNERS = ["tt", "ss", "ff", "sf", "fs"]


def figures(log):
    values = {}
    for line in Path(log).read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def runs(folder, bench):
    found = sorted((Path(folder) / "spec" / bench).glob("*"))
    if not found:
        raise SystemExit(f"no runs of {bench} in {folder}")
    return found


def butterfly(folder, output):
    fig, ax = plt.subplots(figsize=(4.2, 4.2), dpi=FIGURE["dpi"])
    for run in runs(folder, "snm"):
        corner = run.name.split("_")[0]
        if run.name != f"{corner}_temp_125_sample_1":
            continue
        sweep, curves = measure.read_wrdata(run / "snm.txt", ["out_true", "out_comp"])
        line, = ax.plot(sweep, curves["out_true"], lw=1, label=corner)
        ax.plot(curves["out_comp"], sweep, lw=1, color=line.get_color())
    ax.set_xlabel("q (V)")
    ax.set_ylabel("qb (V)")
    ax.set_title("snm bench, VDDA 0.6 V, PWA -0.4 V, 125 C", fontsize=10)
    ax.set_aspect("equal")
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(output)


def power(folder, output):
    points = []
    for run in runs(folder, "power"):
        temperature = float(run.name.split("temp_")[1])
        values = figures(run / "post.log")
        points.append((temperature, values["idle_nw"], values["standby_nw"]))
    points.sort()
    temperature, idle, standby = (np.array(column) for column in zip(*points))

    fig, ax = plt.subplots(**FIGURE)
    ax.semilogy(temperature, idle, "o-", label="idle, clk stopped, 1.8 V")
    ax.semilogy(temperature, standby, "s-", label="standby, VRET 0.6 V, VNB -0.4 V")
    for x, a, b in zip(temperature, idle, standby):
        ax.annotate(f"{100 * b / a:.1f}%", (x, b), textcoords="offset points", xytext=(4, -12),
                    fontsize=8)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("power (nW)")
    ax.set_title("power bench, tt, extracted array")
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(output)


def read(folder, output):
    run, = runs(folder, "rw")
    names = ["clk"] + [f"q{bit}" for bit in range(stimulus.BITS)]
    time, waves = measure.read_wrdata(run / "rw.txt", names)
    program = stimulus.rw_program()
    first, second = program.reads[0], program.reads[1]
    start, stop = first.fall() - stimulus.PERIOD / 2, second.capture() + stimulus.PERIOD / 4
    span = (time >= start) & (time <= stop)
    shown = 1e9 * time[span]

    fig, ax = plt.subplots(**FIGURE)
    ax.plot(shown, waves["clk"][span] + 2.2, color="black", lw=1)
    ax.text(shown[0], 2.2 + 1.9, "clk", fontsize=8)
    for bit in range(2):
        ax.plot(shown, waves[f"q{bit}"][span], lw=1, label=f"q{bit}")
    for item in (first, second):
        ax.axvline(1e9 * item.fall(), color="grey", lw=0.6, ls="--")
        ax.axvline(1e9 * item.capture(), color="grey", lw=0.6, ls=":")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_yticks([0, 1.8])
    ax.set_title(f"rw bench, tt 27 C 1.8 V, extracted array: reads of words "
                 f"{first.word} and {second.word}")
    ax.legend(fontsize=8, loc="center right")
    fig.tight_layout()
    fig.savefig(output)


def drv(folder, output):
    cells = {}
    for run in runs(folder, "drv"):
        table = run / "cells.csv"
        if not table.exists():
            raise SystemExit(f"no cells.csv in {run}")
        with table.open() as handle:
            rows = list(csv.DictReader(handle))
        corner = cells.setdefault(run.name.split("_")[0], {"transistors": [], "model": []})
        corner["transistors"] += [float(row["transistors_mv"]) for row in rows]
        corner["model"] += [float(row["model_mv"]) for row in rows]

    fig, ax = plt.subplots(**FIGURE)
    for name, corner in cells.items():
        fraction = np.linspace(0, 1, len(corner["model"]))
        dots, = ax.plot(np.sort(corner["transistors"]), fraction, "o", ms=3,
                        label=f"{name} transistors")
        ax.plot(np.sort(corner["model"]), fraction, "-", lw=1, color=dots.get_color(),
                label=f"{name} model")
    ax.set_xlabel("DRV (mV)")
    ax.set_ylabel("fraction of cells")
    ax.set_title("drv bench, 125 C, two samples of 32 cells, schematic bitcell")
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("curve", choices=["butterfly", "power", "read", "drv"])
    parser.add_argument("folder")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()
    globals()[args.curve](args.folder, args.output)


if __name__ == "__main__":
    main()
