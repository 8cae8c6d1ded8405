"""Power-good detector from its block runs"""

import json
import math
import re
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy

from model import spice

RANGES = ("low", "high")
THRESHOLDS = ("rise_low", "fall_low", "rise_high", "fall_high")
NOMINAL = {"rise_low": 1.600, "fall_low": 1.516, "rise_high": 2.400, "fall_high": 2.304}
BOLTZMANN = 1.380649e-23

# Supply sweep of each range: start, top, RANGE strap
SWEEP = {"low": (1.45, 1.70, "0"), "high": (2.20, 2.50, "vrect")}


class DetectorError(Exception):
    pass


@dataclass
class Detector:
    """The detector at one corner, every figure referred to VRECT in volts.

    The thresholds come from a 10 mV/us ramp like the pgood bench's. The offset and divider
    sigmas come from fixed-seed mismatch runs (None where no samples were run). The noise is
    an estimate from .noise, integrated over the comparator's band, not a transient figure.
    """
    corner: str
    rise_low: float
    fall_low: float
    rise_high: float
    fall_high: float
    offset_sigma_low: float | None
    offset_sigma_high: float | None
    divider_sigma_low: float | None
    divider_sigma_high: float | None
    noise_rms_low: float
    noise_rms_high: float
    samples: int = 0

    def to_json(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=2) + "\n")

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise DetectorError(f"{path}: no detector file")
        try:
            record = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise DetectorError(f"{path}: not a detector record ({error})") from None
        if not isinstance(record, dict):
            raise DetectorError(f"{path}: not a detector record")
        values = {}
        for field in fields(cls):
            if field.name not in record:
                raise DetectorError(f"{path}: no field {field.name}")
            values[field.name] = _checked(path, field.name, record[field.name])
        return cls(**values)

    def sigma(self, kind, range_name):
        """Offset or divider sigma of one range, which must have been measured."""
        value = getattr(self, f"{kind}_sigma_{range_name}")
        if value is None:
            raise DetectorError(f"{self.corner}: no {kind} sigma, the detector was measured without mismatch samples")
        return value


def _checked(path, name, value):
    if name == "corner":
        if not isinstance(value, str) or not value:
            raise DetectorError(f"{path}: corner is not a name")
        return value
    if name == "samples":
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise DetectorError(f"{path}: samples is not a count")
        return value
    if value is None and "_sigma_" in name:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise DetectorError(f"{path}: {name} is not a figure ({value!r})")
    return float(value)


# Decks
def supply_loads(suffix):
    """The bias block's spare output on a diode load."""
    return (f"XMspare_{suffix}1 spare_{suffix}1 spare_{suffix}1 0 0 sg13_hv_nmos "
            "w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u")


def ramp_body():
    """Both ranges ramped at 10 mV/us through their thresholds, as in the pgood bench."""
    lines = [
        "Vlow vrect_low 0 pwl(0 1.45 2u 1.45 27u 1.70 52u 1.45)",
        "Vhigh vrect_high 0 pwl(0 2.20 2u 2.20 32u 2.50 62u 2.20)",
        "Vref vref_source 0 {vref}",
    ]
    for name in RANGES:
        strap = "0" if name == "low" else f"vrect_{name}"
        lines += [
            f"Rref_{name} vref_source vref_{name} 10k",
            f"xbias_{name} vrect_{name} spare_{name}1 ib_{name} 0 bias",
            supply_loads(name),
            f"x{name} vrect_{name} vref_{name} {strap} ib_{name} pgood_{name} 0 pgood",
            f"Cload_{name} pgood_{name} 0 100f",
            f"Ehalf_{name} half_{name} 0 vrect_{name} 0 0.5",
        ]
    lines += [
        ".control",
        "set num_threads=1",
        "save v(vrect_low) v(vrect_high) v(pgood_low) v(pgood_high) v(half_low) v(half_high)",
        "tran 20n 62u 0 50n",
    ]
    for name in RANGES:
        for edge in ("rise", "fall"):
            figure = f"{edge}_{name}"
            lines += [
                f"let {figure} = -1",
                f"meas tran {figure} find v(vrect_{name}) when v(pgood_{name})=v(half_{name}) {edge}=1",
                f"if {figure} > 0",
                f"  echo \"{figure}_v = $&{figure}\"",
                "end",
            ]
    lines.append(".endc")
    return "\n".join(lines)


def noise_body(range_name):
    """One range's detector held at its rising threshold for .ac and .noise, with a lone rhigh unit.

    The bias point is where the comparator's inputs balance with PGOOD low, which is the static
    rising threshold. The ramp's threshold lies above it only by the comparator's delay, and there
    the comparator has already switched.
    """
    start, top, strap = SWEEP[range_name]
    return f"""
* ngspice's .noise does not run on the configuration's KLU solver, so this deck uses the sparse one.
.option sparse
Vrect vrect 0 dc {start} ac 1
Vref vref_source 0 {{vref}}
Rref vref_source vref 10k
xbias vrect spare1 ib 0 bias
{supply_loads("")}
xpg vrect vref {strap} ib pgood 0 pgood
Cload pgood 0 100f
.nodeset v(pgood)=0 v(xpg.ready_b)={start}

* One divider unit on a test current, to show that rhigh makes noise in .noise
Itest 0 unit dc 1u ac 0
XRunit unit 0 0 rhigh w=1u l=37u b=0

.control
set num_threads=1

* Find where the comparator's inputs balance on the way up
dc Vrect {start} {top} 0.5m
let balance = -1
meas dc balance find v(vrect) when v(xpg.sense)=v(vref) rise=1
if balance > 0
  echo "balance_v = $&balance"
  alter vrect dc = $&balance
end

* Hold it there with PGOOD low
op
let pgood_at_balance = v(pgood)
let input_difference = v(xpg.sense) - v(vref)
let unit_ohm = v(unit) / 1u
echo "pgood_at_balance_v = $&pgood_at_balance"
echo "input_difference_v = $&input_difference"
echo "unit_ohm = $&unit_ohm"

* Gain and noise at the comparator output
ac dec 20 1 1g
let gain = mag(v(xpg.compare))
wrdata gain.dat gain
noise v(xpg.compare) vrect dec 20 1 1g
setplot noise1
wrdata noise.dat onoise_spectrum
noise v(unit) itest dec 1 100k 1meg
setplot noise3
let unit_noise = onoise_spectrum[0]
echo "unit_noise = $&unit_noise"
.endc
"""


# Noise band
def bandwidth(frequency, gain):
    """The -3 dB frequency of a low-pass gain, interpolated on log axes."""
    frequency, gain = numpy.asarray(frequency, float), numpy.asarray(gain, float)
    if len(frequency) < 2 or len(frequency) != len(gain) or not numpy.all(numpy.isfinite(gain)):
        raise DetectorError("gain curve is empty or broken")
    level = gain[0] / math.sqrt(2)
    below = numpy.nonzero(gain < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise DetectorError("gain never falls 3 dB below its low-frequency value")
    index = below[0]
    fraction = (math.log(gain[index - 1]) - math.log(level)) / (math.log(gain[index - 1]) - math.log(gain[index]))
    return math.exp(math.log(frequency[index - 1]) + fraction * (math.log(frequency[index]) - math.log(frequency[index - 1])))


def input_noise(frequency, output_noise, gain, low=1.0, multiple=100.0):
    """Output noise density integrated from `low` to `multiple` times the -3 dB frequency, over the DC gain."""
    frequency = numpy.asarray(frequency, float)
    output_noise = numpy.asarray(output_noise, float)
    if len(frequency) < 2 or len(frequency) != len(output_noise) or not numpy.all(numpy.isfinite(output_noise)):
        raise DetectorError("noise spectrum is empty or broken")
    high = multiple * bandwidth(frequency, gain)
    if low < frequency[0] or high > frequency[-1]:
        raise DetectorError(f"the band {low:g} to {high:g} Hz is not inside the noise run")
    inside = (frequency >= low) & (frequency <= high)
    grid = numpy.concatenate([[low], frequency[inside], [high]])
    density = numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(output_noise ** 2))

    # Integrate over log f, where flicker and single-pole roll-off are near straight lines
    power = numpy.trapezoid(numpy.exp(density) * grid, numpy.log(grid))
    return float(math.sqrt(power) / gain[0])


# Runs
def temperature(header_text):
    match = re.search(r"^\.temp\s+([-+0-9.eE]+)", header_text, re.MULTILINE)
    if not match:
        raise DetectorError("the corner header sets no .temp")
    return float(match.group(1))


def noise_figure(folder, found, range_name, header_text):
    """Input-referred noise of one range from its .noise run, after checking the run's bias and the rhigh noise."""
    run = f"noise_{range_name}"
    balance, pgood, difference, unit_ohm, unit_noise = spice.require(
        found, ["balance_v", "pgood_at_balance_v", "input_difference_v", "unit_ohm", "unit_noise"], run)
    if pgood > balance / 2:
        raise DetectorError(f"{run}: PGOOD is high at {balance:.4f} V, the comparator is not at its rising threshold")
    if abs(difference) > 1e-3:
        raise DetectorError(f"{run}: the comparator's inputs are {1000 * difference:.1f} mV apart at its bias point")

    # Refuse a kit whose rhigh is silent in .noise, which would leave out the divider
    thermal = math.sqrt(4 * BOLTZMANN * (temperature(header_text) + 273.15) * unit_ohm)
    if not 0.8 * thermal < unit_noise < 1.5 * thermal:
        raise DetectorError(f"{run}: rhigh unit gives {unit_noise:.3g} V/rtHz against {thermal:.3g} thermal")

    frequency, (gain,) = spice.load_columns(Path(folder) / run / "gain.dat", 1)
    noise_frequency, (output_noise,) = spice.load_columns(Path(folder) / run / "noise.dat", 1)
    if not numpy.allclose(frequency, noise_frequency):
        raise DetectorError(f"{run}: the .ac and .noise runs have different frequencies")

    # The band runs from 1 Hz, so flicker noise over a second of operation is counted and slower drift
    # is not, up to 100 times the comparator's -3 dB frequency, past which its pole has removed all but
    # 0.6% of the white noise power.
    return input_noise(frequency, output_noise, gain, low=1.0, multiple=100.0)


def mismatch_sigmas(folder, header_text, netlist, samples, nominal, parallel):
    """Sample standard deviation of each rising threshold's shift, for MOS and for resistor mismatch.

    A .dc sweep in 0.5 mV steps took longer than the ramp (4 s against 3 s at tt) and inside the
    hysteresis it can land on the other state (rise_low at 1.522 V with resistor mismatch, seed 1,
    tt), so every sample is a ramp.
    """
    folder = Path(folder)
    headers = folder / "headers"
    headers.mkdir(parents=True, exist_ok=True)
    groups = {"offset": ("mos",), "divider": ("res",)}
    decks = {}
    for kind, devices in groups.items():
        for seed in range(1, samples + 1):
            path = headers / f"{kind}_{seed}.spice"
            path.write_text(spice.mismatch_header(header_text, seed, devices))
            decks[f"{kind}_{seed}"] = spice.deck(f"* Power-good {kind} sample {seed}", path, netlist, ramp_body())
    found = spice.run_decks(folder, decks, parallel)

    sigmas = {}
    for kind in groups:
        for name in RANGES:
            shifts = [spice.require(found[f"{kind}_{seed}"], [f"rise_{name}_v"], f"{kind}_{seed}")[0] - nominal[name]
                      for seed in range(1, samples + 1)]
            sigmas[f"{kind}_sigma_{name}"] = float(numpy.std(shifts, ddof=1))
    return sigmas


def measure(folder, header, netlist, samples=0, parallel=3, corner=None):
    """Run the block decks at one corner and return its Detector."""
    folder = Path(folder)
    header_text = Path(header).read_text()
    if samples == 1:
        raise DetectorError("one mismatch sample gives no standard deviation: ask for none or at least two")

    # Thresholds and noise
    decks = {"thresholds": spice.deck("* Power-good thresholds", header, netlist, ramp_body())}
    for name in RANGES:
        decks[f"noise_{name}"] = spice.deck(f"* Power-good noise, {name} range", header, netlist, noise_body(name))
    found = spice.run_decks(folder, decks, parallel)
    thresholds = dict(zip(THRESHOLDS, spice.require(found["thresholds"], [f"{n}_v" for n in THRESHOLDS], "thresholds")))
    noise = {f"noise_rms_{name}": noise_figure(folder, found[f"noise_{name}"], name, header_text) for name in RANGES}

    # Mismatch
    sigmas = {f"{kind}_sigma_{name}": None for kind in ("offset", "divider") for name in RANGES}
    if samples:
        nominal = {name: thresholds[f"rise_{name}"] for name in RANGES}
        sigmas = mismatch_sigmas(folder / "mismatch", header_text, netlist, samples, nominal, parallel)

    corner = corner or header_text.splitlines()[0].lstrip("* ").strip() or "unknown"
    return Detector(corner=corner, **thresholds, **sigmas, **noise, samples=samples)
