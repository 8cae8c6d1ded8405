"""Start-up plot of VRECT and PGOOD for both ranges"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: plot_startup.py STARTUP_RUN_FOLDER PNG", file=sys.stderr)
        return 2
    figure, axes = pyplot.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    for axis, range_name, label in zip(axes, ("low", "high"), ("1.6 V range, 2.2 V peak", "2.4 V range, 3.0 V peak")):
        waves = measure.load(Path(argv[1]) / f"startup_{range_name}" / "startup.dat")
        time_us = waves["time"] * 1e6
        rise = measure.startup_time(waves["time"], waves["pgood"], waves["vrect"])
        text = "no clean PGOOD rise" if rise is None else f"start-up {rise * 1e6:.2f} us"
        print(f"{label}: {text}")
        axis.plot(time_us, waves["vrect"], label="VRECT")
        axis.plot(time_us, waves["pgood"], label="PGOOD")
        axis.set_ylabel("V")
        axis.set_title(f"{label}: {text}", fontsize=9)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8, loc="lower right")
    axes[-1].set_xlabel("time after RF onset (us)")
    figure.tight_layout()
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(argv[2])
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
