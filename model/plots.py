"""Datasheet plots from model bench runs and from a burst record."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import rf
from model.receiver import Receiver, available_nw, bit_error_rate, envelope_mv, pulse_envelope_mv

CORNER_ORDER = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_cold"]
SIZE = (6.0, 3.6)


def load_runs(folders):
    runs = []
    for folder in folders:
        path = Path(folder) / "receiver.json"
        if not path.is_file():
            sys.exit(f"plots: no {path}")
        record = json.loads(path.read_text())
        record["receiver"] = Receiver(**record["receiver"])
        record["folder"] = Path(folder)
        runs.append(record)
    order = {name: index for index, name in enumerate(CORNER_ORDER)}
    return sorted(runs, key=lambda run: order.get(run["corner"], len(order)))


def ber_plot(runs, output):
    pin_dbm = np.arange(-62, -39.9, 0.25)
    figure, axes = plt.subplots(figsize=SIZE)
    for run in runs:
        rate = [max(bit_error_rate(run["receiver"], pin), 1e-12) for pin in pin_dbm]
        axes.semilogy(pin_dbm, rate, label=run["corner"])
    axes.axhline(1e-3, color="gray", linestyle=":", linewidth=1)
    axes.axvline(-48, color="gray", linestyle="--", linewidth=1)
    axes.set_ylim(1e-9, 1)
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("bit error rate at 20 kbps")
    axes.set_title("model, parameters from extracted block runs", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def ocvs_plot(runs, output):
    pin_dbm = np.linspace(-62, -30, 200)
    figure, axes = plt.subplots(figsize=SIZE)
    for run in runs:
        line, = axes.plot(pin_dbm, envelope_mv(run["receiver"], pin_dbm) / available_nw(pin_dbm), label=run["corner"])
        points = np.array(run["envelope_pin_dbm"])
        axes.plot(points, np.array(run["envelope_mv"]) / available_nw(points), "o", color=line.get_color())
    axes.axhline(0.7, color="gray", linestyle=":", linewidth=1)
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("detector output per power (mV/nW)")
    axes.set_title("points: extracted detector through the match; lines: model law", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def envelope_plot(runs, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for run in runs:
        data = np.loadtxt(run["folder"] / "symbol" / "symbol.dat", skiprows=1)
        line, = axes.plot(data[:, 0] * 1e6, data[:, 1] * 1e3, linewidth=1, label=f"{run['corner']}")
        time_us, detector, _ = pulse_envelope_mv(run["receiver"], rf.SYMBOL_DBM, rf.SYMBOL_PULSE_US)
        axes.plot(time_us + rf.SYMBOL_START_US + rf.EDGE_US, detector, "--", linewidth=1, color=line.get_color())
    axes.set_xlim(0, rf.SYMBOL_START_US + rf.SYMBOL_PULSE_US + 0.5)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("v(op) - v(on) (mV)")
    axes.set_title("-50 dBm zero symbol: extracted transistors (solid), model (dashed)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def burst_plot(record, output, vdd, vlogic, title):
    data = np.loadtxt(record, skiprows=1)
    time_us = data[:, 0] * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(6.0, 4.2), sharex=True)
    axes[0].plot(time_us, data[:, 1], linewidth=0.8)
    axes[0].set_ylabel("carrier on")
    axes[1].plot(time_us, data[:, 2] / vdd, linewidth=0.8)
    axes[1].set_ylabel("comparator / vdd")
    axes[2].plot(time_us, data[:, 5] / vlogic, linewidth=0.8, label="rx_clk")
    axes[2].plot(time_us, data[:, 6] / vlogic + 0.02, linewidth=0.8, label="rx_data")
    axes[2].set_ylabel("/ vlogic")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(fontsize=7, loc="lower right")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["ber", "ocvs", "envelope", "burst"])
    parser.add_argument("output")
    parser.add_argument("inputs", nargs="+", help="model run folders, or one burst record")
    parser.add_argument("--vdd", type=float, default=0.6)
    parser.add_argument("--vlogic", type=float, default=1.8)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()
    if arguments.kind == "burst":
        burst_plot(arguments.inputs[0], arguments.output, arguments.vdd, arguments.vlogic, arguments.title)
        return
    runs = load_runs(arguments.inputs)
    {"ber": ber_plot, "ocvs": ocvs_plot, "envelope": envelope_plot}[arguments.kind](runs, arguments.output)


if __name__ == "__main__":
    main()
