"""Plots of the gm/ID and switch tables for the documentation"""

import argparse
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy


def read(path):
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    names = lines[0].split(",")
    values = numpy.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    return {name: values[:, index] for index, name in enumerate(names)}


def plot_gmid(tables, out):
    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for axis, kind in zip(axes, ("nmos", "pmos")):
        table = read(tables / f"gmid_{kind}_tt.csv")
        for length in numpy.unique(table["l_um"]):
            rows = table["l_um"] == length
            axis.semilogy(table["gm_id"][rows], table["id_w_a_per_um"][rows] * 1e6, marker="o", label=f"L {length:g} um")
        axis.set_title(f"sg13_hv_{kind}, tt 27 C, |VDS| 1.2 V", fontsize=9)
        axis.set_xlabel("gm/ID (1/V)")
        axis.set_ylabel("ID/W (uA/um)")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "gmid_tt.png")
    print(f"wrote {out / 'gmid_tt.png'}")


def plot_switch(tables, out):
    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for kind, marker in (("nmos", "o"), ("pmos", "s")):
        table = read(tables / f"switch_{kind}_tt.csv")
        axes[0].plot(table["finger_um"], table["rg_ohm"], marker=marker, label=kind)
        axes[1].plot(table["finger_um"], table["cjunction_f"] * 1e15, marker=marker, label=kind)
    axes[0].set_ylabel("gate resistance (ohm)")
    axes[1].set_ylabel("source + drain junction (fF)")
    for axis in axes:
        axis.set_xlabel("finger width (um)")
        axis.set_title("120 um of switch, tt 27 C", fontsize=9)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "switch_tt.png")
    print(f"wrote {out / 'switch_tt.png'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/sizing")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_gmid(Path(args.tables), out)
    plot_switch(Path(args.tables), out)


if __name__ == "__main__":
    main()
