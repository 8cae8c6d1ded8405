"""Burst train record and the model's datasheet curves"""

import argparse
import math
import sys
from pathlib import Path

import numpy

from model import bursts, detector, loop, rectifier, sequence, startup, threshold_yield, timing

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import crossings_record  # noqa: E402

GENERATOR = "model/records.py"
STARTUP_AMPLITUDES = numpy.round(numpy.arange(2.2, 5.01, 0.2), 2)
LOADS = numpy.array([1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0]) * 1e-3
EFFICIENCY_VRECT = 2.4


class Parameters:
    """The block-run results that one run of the model bench left in its folder."""

    def __init__(self, folder, mismatch=None):
        self.folder = Path(folder)
        self.mismatch = detector.Detector.from_json(mismatch) if mismatch else None
        self.table = rectifier.RectifierTable.load(self.folder / "rectifier_table.csv")
        self.timing = timing.Timing.from_json(self.folder / "timing.json")
        self.sequence = sequence.Sequence.from_json(self.folder / "sequence.json")
        self.detector = detector.Detector.from_json(self.folder / "detector.json")

    def noise(self, range_name):
        """Offset and divider spreads of one range from the mismatch run, and the noise of the model run."""
        if self.mismatch is None:
            raise detector.DetectorError("the burst train needs the offset and divider spreads of a mismatch run")
        return {
            "offset_sigma": self.mismatch.sigma("offset", range_name),
            "divider_sigma": self.mismatch.sigma("divider", range_name),
            "noise_rms": getattr(self.detector, f"noise_rms_{range_name}"),
            "noise_time": self.timing.divider_lags[range_name],
        }


def plot_module():
    """matplotlib's pyplot on the file back end."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as module
    return module


def startup_curve(parameters, range_name):
    """Model start-up time against amplitude, from each range's minimum."""
    amplitudes, times = [], []
    for amplitude in STARTUP_AMPLITUDES:
        if amplitude < bursts.RANGE_MINIMUM[range_name]:
            continue
        rise, _ = startup.startup(parameters.table, parameters.timing, range_name, float(amplitude),
                                  sequence=parameters.sequence)
        amplitudes.append(float(amplitude))
        times.append(math.nan if rise is None else rise * 1e6)
        print(f"curves: {range_name} range, {amplitude:.1f} V peak: {times[-1]:.3f} us", flush=True)
    return amplitudes, times


def efficiency_curve(parameters):
    """Rectifier efficiency at VRECT 2.4 V against load, active switches."""
    table = parameters.table
    efficiencies = []
    for load in LOADS:
        wanted = load + parameters.timing.supply_current
        current = loop.current_for_output(table, "active", EFFICIENCY_VRECT, wanted)
        if current is None:
            raise rectifier.TableError(f"the active table cannot carry {load * 1e3:g} mA at {EFFICIENCY_VRECT} V")
        input_power = EFFICIENCY_VRECT * wanted / table.efficiency("active", EFFICIENCY_VRECT, current)
        efficiencies.append(100 * EFFICIENCY_VRECT * load / input_power)
    return LOADS * 1e3, efficiencies


def transistor_points(parameters):
    """Start-up times of the bench's own transistor runs, read from its log."""
    log = parameters.folder / "command.log"
    points = {}
    if log.is_file():
        for line in log.read_text().splitlines():
            for range_name in ("low", "high"):
                prefix = f"transistor_startup_{range_name}_us = "
                if line.startswith(prefix):
                    points[range_name] = float(line[len(prefix):])
    return points


def plot_curves(parameters, output, run_text):
    pyplot = plot_module()

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8, 3.2))
    points = transistor_points(parameters)
    for range_name, label, colour in (("low", "1.6 V range", "C0"), ("high", "2.4 V range", "C1")):
        amplitudes, times = startup_curve(parameters, range_name)
        left.plot(amplitudes, times, "-o", color=colour, markersize=3, label=f"{label}, model")
        if range_name in points:
            left.plot([bursts.RANGE_MINIMUM[range_name]], [points[range_name]], "s", color=colour, fillstyle="none",
                      label=f"{label}, transistors")
    left.set_xlabel("amplitude (V peak)")
    left.set_ylabel("start-up (us)")
    left.set_ylim(bottom=0)
    left.grid(alpha=0.3)
    left.legend(fontsize=7)
    loads, efficiencies = efficiency_curve(parameters)
    right.plot(loads, efficiencies, "-o", markersize=3)
    right.set_xlabel("load (mA) at VRECT 2.4 V")
    right.set_ylabel("efficiency (%)")
    right.grid(alpha=0.3)
    figure.suptitle(f"Model at {parameters.timing.corner}, {run_text}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"curves: wrote {output}")


def burst_record(parameters, settings_by_range, state, now_state, run_folder, plot):
    pyplot = plot_module()

    results = {}
    for range_name, settings in settings_by_range.items():
        print(f"bursts: {range_name} range, {settings.trains} trains of {settings.bursts} bursts", flush=True)
        results[range_name] = bursts.run(parameters.table, parameters.timing, parameters.sequence,
                                         parameters.noise(range_name), settings)

    # Table of counts
    lines = []
    for range_name, result in results.items():
        held = result["amplitudes"] >= result["holding_amplitude_v"]
        times = result["startups"][held & ~numpy.isnan(result["startups"])] * 1e6
        wakes = result["wakes"].ravel()
        lines.append([
            "1.6 V" if range_name == "low" else "2.4 V", str(result["bursts"]), f"{result['holding_amplitude_v']:.2f} V",
            str(int(held.sum())), str(result["missed"]), str(result["false"]), str(result["edges_below_holding"]),
            f"{numpy.median(times):.2f} us" if len(times) else "none", f"{times.max():.2f} us" if len(times) else "none",
            f"{wakes.min():.2f} to {wakes.max():.2f} V",
        ])
    header = ["Range", "Bursts", "Holding", "At or above", "Missed", "False", "Edges below", "Median start-up",
              "Longest start-up", "VRECT at wake"]
    settings = next(iter(settings_by_range.values()))
    text = [f".. Generated by {GENERATOR} from the runs of ``make bursts``. Rerun the target to renew it.", "",
            "Burst train", "===========", "",
            "The patch is woken in bursts. Each burst drives the coil for "
            f"{settings.on_time * 1e6:.0f} us at an amplitude drawn evenly between the range's minimum and "
            f"{bursts.MAXIMUM_AMPLITUDE:.1f} V peak, then leaves it off for a gap drawn evenly on a log scale from "
            f"{settings.off_shortest * 1e6:.0f} to {settings.off_longest * 1e6:.0f} us. The load of "
            f"{settings.load_current * 1e3:.0f} mA is released after the load switch's delay once PGOOD rises, and "
            "dropped when PGOOD falls. The storage keeps whatever charge the gap leaves, so each wake starts from "
            "the VRECT that the last burst left.",
            "",
            "Each train is one die. Its thresholds are shifted by one draw of the comparator offset and the divider "
            "mismatch, and the detector adds noise with the rms of the .noise estimate, correlated over the "
            "divider's time constant. A burst is missed when its amplitude is at or above the holding amplitude and "
            "PGOOD does not rise, or falls while RF is on. A power-good is false when PGOOD rises below the "
            "specification's lowest rising threshold, or stays high below 1.0 V, where the brown-out row wants it low. "
            "Edges below the holding amplitude are PGOOD edges in bursts too weak to hold the load, which the "
            "load switch's release delay paces.",
            "",
            "Results", "-------", "", *crossings_record.table(header, lines), "",
            f"The start-up columns count the bursts at or above the holding amplitude, from RF onset to PGOOD, "
            "and a burst that finds PGOOD still high counts as zero.",
            "", f".. image:: {Path(plot).name}", "",
            "Runs", "----", "",
            crossings_record.provenance(state, now_state, [str(Path(run_folder).parents[2])]),
            f"The model's parameters are the block runs of the model bench at {parameters.timing.corner} in "
            f"{crossings_record.shown_folder(run_folder, 'model-run', depth=4)}, the offset and divider spreads are those of the threshold yield run at the same corner "
            f"(``make yield``), and the burst train ran on them with seed {settings.seed}. You renew this record with "
            "``make bursts``.", ""]

    # Plot of start-up times and wake levels
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8, 3.0))
    for range_name, result in results.items():
        held = result["amplitudes"] >= result["holding_amplitude_v"]
        times = result["startups"][held & ~numpy.isnan(result["startups"])] * 1e6
        label = "1.6 V range" if range_name == "low" else "2.4 V range"
        left.hist(times, bins=40, alpha=0.6, label=label)
        right.hist(result["wakes"].ravel(), bins=40, alpha=0.6, label=label)
    left.set_xlabel("start-up (us)")
    left.set_ylabel("bursts")
    right.set_xlabel("VRECT at wake (V)")
    for axis in (left, right):
        axis.legend(fontsize=7)
        axis.grid(alpha=0.3)
    figure.suptitle(f"Burst train, model at {parameters.timing.corner}, commit {state['commit'][:12]}", fontsize=8)
    figure.tight_layout()
    figure.savefig(plot, dpi=90)
    misses = [f"{name}: {result['missed']} missed, {result['false']} false" for name, result in results.items()
              if result["missed"] or result["false"]]
    return "\n".join(text), misses


def plot_thresholds(log, output, run_text):
    """Thresholds of the extracted detector against temperature, one line per process corner."""
    pyplot = plot_module()

    figures, failures = crossings_record.read_log(log, {"pgood"})
    if failures:
        raise crossings_record.RecordError(f"failed runs: {', '.join(' '.join(key) for key in failures)}")
    series = {}
    for (_, where), values in figures.items():
        corner, _, temperature = where.partition(" temp=")
        series.setdefault(corner, []).append((float(temperature), {name: float(values[name]) for name in detector.THRESHOLDS}))
    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.0))
    for axis, range_name in zip(axes, ("low", "high")):
        for index, (corner, points) in enumerate(sorted(series.items())):
            points.sort()
            temperatures = [point[0] for point in points]
            for edge, style in (("rise", "-o"), ("fall", "--s")):
                axis.plot(temperatures, [point[1][f"{edge}_{range_name}"] for point in points], style, color=f"C{index}",
                          markersize=3, label=f"{corner}, {edge}")
        axis.set_title("1.6 V range" if range_name == "low" else "2.4 V range", fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel("threshold (V)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6)
    figure.suptitle(f"Detector thresholds, extracted layout, {run_text}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"thresholds: wrote {output}")


def yield_record(log, run_folder, state, now_state, plot):
    """Threshold yield at each corner from the runs of the threshold_yield bench."""
    pyplot = plot_module()

    figures, failures = crossings_record.read_log(log, {"threshold_yield"})
    lines, misses = [], []
    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.0))
    for (_, corner), values in sorted(figures.items()):
        found = {name: float(value) for name, value in values.items()}
        lines.append([corner] + [f"{found[f'{name}_sigma_mv']:.2f} mV" for name in detector.THRESHOLDS]
                     + [f"{found['spread_max_pct']:.2f}%", f"{found['yield_pct']:.3f}%"])
        if found["yield_pct"] < 100:
            misses.append(f"{corner}: yield {found['yield_pct']:.3f}%")

        # Draw the corner's detector again for the plot
        drawn = threshold_yield.draw(detector.Detector.from_json(Path(run_folder) / "spec" / "threshold_yield" / corner / "detector.json"))
        for axis, name in zip(axes, ("rise_low", "rise_high")):
            row = drawn[detector.THRESHOLDS.index(name)]
            axis.hist(100 * (row / detector.NOMINAL[name] - 1), bins=60, histtype="step", label=corner)
    for (_, corner), message in sorted(failures.items()):
        lines.append([corner, "failed", "", "", "", "", ""])
        misses.append(f"{corner}: {message}")
    for axis, name in zip(axes, ("1.6 V range", "2.4 V range")):
        for edge in (-4, 4):
            axis.axvline(edge, color="k", linewidth=0.8)
        axis.set_title(f"rising threshold, {name}", fontsize=9)
        axis.set_xlabel("error against nominal (%)")
        axis.set_ylabel("draws")
        axis.legend(fontsize=7)
        axis.grid(alpha=0.3)
    figure.suptitle(f"Threshold yield, model on extracted-detector block runs, commit {state['commit'][:12]}", fontsize=8)
    figure.tight_layout()
    figure.savefig(plot, dpi=90)

    header = ["Corner", "Rise, 1.6 V", "Fall, 1.6 V", "Rise, 2.4 V", "Fall, 2.4 V", "Largest 3-sigma", "Yield"]
    text = [f".. Generated by {GENERATOR} from the runs of ``make yield``. Rerun the target to renew it.", "",
            "Threshold yield", "===============", "",
            "Each threshold of the detector moves with the comparator's input offset, the mismatch of the divider "
            "units and the comparator's noise. The model takes the offset and divider spreads from 20 fixed-seed "
            "mismatch samples of the extracted detector at each corner, one sample set with transistor mismatch "
            "alone and one with resistor mismatch alone, and the noise from a .noise run (an estimate, because "
            "ngspice has no noise in transient). It then draws 100000 detectors and counts those whose four "
            "thresholds all lie within the specification's 4% of nominal. One offset draw serves all four "
            "thresholds, because one comparator serves both ranges.",
            "", "Results", "-------", "",
            "The table gives the standard deviation of each threshold, the largest 3-sigma spread in percent of "
            "nominal, and the yield.", "", *crossings_record.table(header, lines), "",
            f".. image:: {Path(plot).name}", "",
            "Runs", "----", "", crossings_record.provenance(state, now_state, [str(run_folder)]),
            f"The runs are in {crossings_record.shown_folder(run_folder, 'yield')}. You renew this record with ``make yield``.", ""]
    return "\n".join(text), misses


def main(argv):
    parser = argparse.ArgumentParser(prog="model.records")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("bursts", "curves"):
        command = commands.add_parser(name)
        command.add_argument("--parameters", required=True, help="folder of one model bench run")
        command.add_argument("--state", required=True)
        command.add_argument("--output", required=True)
        if name == "bursts":
            command.add_argument("--plot", required=True)
            command.add_argument("--mismatch", required=True, help="detector.json of a threshold_yield run at the same corner")
            command.add_argument("--trains", type=int, default=200)
            command.add_argument("--bursts", type=int, default=50)
    command = commands.add_parser("yield")
    command.add_argument("--log", required=True)
    command.add_argument("--run", required=True)
    command.add_argument("--state", required=True)
    command.add_argument("--output", required=True)
    command.add_argument("--plot", required=True)
    command = commands.add_parser("thresholds")
    command.add_argument("--log", required=True, help="log of signoff sim of the pgood bench over temperature")
    command.add_argument("--state", required=True)
    command.add_argument("--output", required=True)
    arguments = parser.parse_args(argv[1:])
    if arguments.command == "yield":
        try:
            state = crossings_record.read_state(arguments.state)
            text, misses = yield_record(arguments.log, arguments.run, state, crossings_record.tree_state(Path.cwd()), arguments.plot)
        except (crossings_record.RecordError, detector.DetectorError) as error:
            print(f"model.records: {error}", file=sys.stderr)
            return 1
        Path(arguments.output).write_text(text)
        print(f"yield: wrote {arguments.output}, {len(misses)} misses")
        for miss in misses:
            print(f"yield: miss: {miss}")
        return 0
    if arguments.command == "thresholds":
        try:
            state = crossings_record.read_state(arguments.state)
            plot_thresholds(arguments.log, arguments.output, f"pgood bench runs of commit {state['commit'][:12]}")
        except crossings_record.RecordError as error:
            print(f"model.records: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        parameters = Parameters(arguments.parameters, getattr(arguments, "mismatch", None))
        state = crossings_record.read_state(arguments.state)
        now_state = crossings_record.tree_state(Path.cwd())
    except (crossings_record.RecordError, rectifier.TableError, timing.TimingError, sequence.SequenceError,
            detector.DetectorError) as error:
        print(f"model.records: {error}", file=sys.stderr)
        return 1
    run_text = f"model bench run of commit {state['commit'][:12]}"
    if arguments.command == "curves":
        plot_curves(parameters, arguments.output, run_text)
        return 0
    settings = {name: bursts.Settings(range_name=name, trains=arguments.trains, bursts=arguments.bursts)
                for name in ("low", "high")}
    try:
        text, misses = burst_record(parameters, settings, state, now_state, arguments.parameters, arguments.plot)
    except detector.DetectorError as error:
        print(f"model.records: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    print(f"bursts: wrote {arguments.output}, {len(misses)} ranges with misses")
    for miss in misses:
        print(f"bursts: miss: {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
