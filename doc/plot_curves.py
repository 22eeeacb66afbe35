# ------------------------------------------------------------------------------
# plot_curves.py   typical curves of the datasheet from a sign-off run
# ------------------------------------------------------------------------------
# Usage: python plot_curves.py RUN_FOLDER OUT_FOLDER
# RUN_FOLDER is the spec folder of a whole run of signoff/lavref.toml
# (build/signoff/lavref/spec), which holds one folder per bench and corner.

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ff_hot"]
STYLE = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C3"}
SIZE = (6.0, 3.6)
DPI = 100


def read_record(path):
    """Columns of an ngspice wrdata file with names, keyed by name."""
    if not os.path.isfile(path):
        sys.exit(f"plot_curves.py: no such record: {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        sys.exit(f"plot_curves.py: record too short: {path}")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            sys.exit(f"plot_curves.py: {path}, line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            sys.exit(f"plot_curves.py: {path}, line {number}: not a number")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def column(record, name, path):
    if name not in record:
        sys.exit(f"plot_curves.py: {path} has no column {name}")
    return record[name]


def curve(path, x_name, y_name, x_scale=1.0, y_scale=1e3):
    """Two columns of a record, scaled (y to mV by default)."""
    record = read_record(path)
    xs = [x_scale * value for value in column(record, x_name, path)]
    ys = [y_scale * value for value in column(record, y_name, path)]
    return xs, ys


def save(figure, folder, name):
    target = os.path.join(folder, name)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)
    print(f"wrote {target}")


# VREF against temperature
def plot_temperature(run, folder):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        temps, vrefs = curve(os.path.join(run, "tc", corner, "tc.dat"), "temp-sweep", "v(vref)")
        axes.plot(temps, vrefs, STYLE[corner], marker=".", label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="center right")
    save(figure, folder, "vref_temp.png")


# VREF against VDD at both temperatures of the line row
def plot_supply(run, folder):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for temp, line_style in (("0", "--"), ("70", "-")):
            path = os.path.join(run, "line", f"{corner}_temp_{temp}", "line.dat")
            supplies, vrefs = curve(path, "v-sweep", "v(vref)")
            axes.plot(supplies, vrefs, STYLE[corner], linestyle=line_style,
                      label=f"{corner}, {temp} C")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("VREF (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small", ncol=3)
    save(figure, folder, "vref_vdd.png")


# wake-up of the transistors beside the model's
def plot_wake(run, folder):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = os.path.join(run, "enable", corner, "wake.dat")
        times, vrefs = curve(path, "time", "v(vref)", x_scale=1e6)
        axes.plot(times, vrefs, STYLE[corner], label=f"{corner}, transistors")

        path = os.path.join(run, "model", corner, "model_enable.dat")
        times, vrefs = curve(path, "time", "v(vref)", x_scale=1e6)
        axes.plot(times, vrefs, STYLE[corner], linestyle=":", label=f"{corner}, model")
    axes.set_xlim(0, 500)
    axes.set_xlabel("time (us), EN rises at 20 us")
    axes.set_ylabel("VREF (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small", ncol=2)
    save(figure, folder, "wake.png")


# recovery from the two supply dips
def plot_dip(run, folder):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.8), sharex=True)
    for corner in CORNERS:
        for name, level, line_style in (("dip1", "0.3 V", "-"), ("dip2", "0.6 V", "--")):
            path = os.path.join(run, "dip", corner, f"{name}.dat")
            times, vrefs = curve(path, "time", "v(vref)", x_scale=1e6)
            times, supplies = curve(path, "time", "v(vdd)", x_scale=1e6, y_scale=1.0)
            if corner == "tt":
                top.plot(times, supplies, "k", linestyle=line_style)
            bottom.plot(times, vrefs, STYLE[corner], linestyle=line_style,
                        label=f"{corner}, dip to {level}")
    top.set_ylabel("VDD at tt (V)")
    top.grid(True, alpha=0.3)
    bottom.set_xlim(650, 1100)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("VREF (mV)")
    bottom.grid(True, alpha=0.3)
    bottom.legend(fontsize="small", ncol=2, loc="lower right")
    save(figure, folder, "dip.png")


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: plot_curves.py RUN_FOLDER OUT_FOLDER")
    run, folder = arguments
    if not os.path.isdir(run):
        sys.exit(f"plot_curves.py: no such run folder: {run}")
    plot_temperature(run, folder)
    plot_supply(run, folder)
    plot_wake(run, folder)
    plot_dip(run, folder)


if __name__ == "__main__":
    main(sys.argv[1:])
