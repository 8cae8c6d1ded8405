"""Rectifier table"""

import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy

from model import spice

FREQUENCY = 13.56e6
PERIOD = 1 / FREQUENCY
RCOIL = 20.0
MODES = ("passive", "active")
COLUMNS = ("mode", "offset_v", "vrect_v", "current_a", "v1_v", "vquad_v", "idc_a", "power_w", "ready",
           "v1_drift_v", "idc_drift_a")
VALUES = COLUMNS[4:]

# Grid
# Each run holds VRECT at one level and steps the drive through the onset of conduction and a few
# loop currents, once for each hold offset: the passive gates held that far below their settled level,
# as they lag VRECT while it first rises. Only the levels that the start-up at the minimum inputs
# visits are run. The active axis starts below the hand-over level, where the early bias already runs
# the drivers.
RUNS = {
    "passive": {0.2: (0.0,), 1.0: (0.0, 0.3), 1.6: (0.0, 0.3, 0.6), 2.2: (0.0, 0.3), 2.8: (0.0,)},
    "active": {1.6: (0.0, 0.3), 2.4: (0.0,)},
}
MODE_LEVELS = {
    "passive": (0.05e-3, 0.1e-3, 0.2e-3, 0.35e-3, 0.5e-3, 0.75e-3, 1e-3, 1.5e-3, 2e-3, 4e-3, 8e-3, 16e-3),
    "active": (0.25e-3, 1e-3, 2e-3, 4e-3, 8e-3, 16e-3),
}
CURRENT_LEVELS = MODE_LEVELS["active"]

# Drive network
# The rectifier is driven through the coil and its tuning capacitor, so that the harmonics of the loop
# current flow as in the product; a sine current source forces them to zero and reads the light-load
# input as a capacitor. The series resistor is raised from the coil's 20 ohm to settle each level
# within two cycles, against about 1 kohm of harmonic impedance at 3 f.
DRIVE_RESISTANCE = 250.0
INDUCTANCE = 4.7e-6
TUNING = 29.31e-12
# Drive levels sit close around the onset of conduction, where the peak input reaches VRECT plus two
# switch drops, because the start-up plateau is set there and a coarse step smears the onset.
ONSET_DROP = {"passive": 0.35, "active": 0.1}
ONSET_STEPS = (0.5, 0.95, 1.05, 1.2)
DRIVE_CURRENTS = (4e-3, 16e-3)

# Staircase timing, in carrier cycles
# The drive ramps into each level over the half cycle after a zero crossing, which settles the active
# drivers faster than a step, and each level is then held for one and a half cycles, of which the last
# whole cycle is measured.
OPENING_CYCLES = 2
RAMP_CYCLES = 0.5
HOLD_CYCLES = 1.5
# Runs that stop on a too small timestep are repeated with these smaller maximum steps
MAX_STEP = 1e-9
RETRY_STEPS = (0.5e-9, 0.25e-9)


class TableError(Exception):
    pass


class RectifierTable:
    """Measured rectifier figures on a VRECT by loop-current grid per mode; the active mode may be left out.

    Look-ups are bilinear and clamp at the grid edges, so a VRECT below the lowest row reads that
    row and a current above the top level reads the top level. The current axis starts at I = 0
    with zero output, so a start from rest (I = 0, VRECT = 0) reads V1 = 0 and Idc = 0.

    grids holds each mode with its holds settled. lagged holds, per mode, further grids measured with
    the holds held an offset below their settled level, at fewer VRECT levels, down to one. A look-up
    at an offset adds to the settled figure the change that each lagged grid shows against the settled
    one, at VRECT clamped onto the lagged grid's levels, interpolated linearly between the offsets
    either side and clamped at the largest.
    """

    def __init__(self, corner, grids, lagged=None):
        self.corner = corner
        self.grids = {}
        self.lagged = {}
        if "passive" not in grids:
            raise TableError("no passive rows")
        for mode in grids:
            self.grids[mode] = _grid(mode, grids[mode])
        for mode, offsets in (lagged or {}).items():
            if mode not in self.grids:
                raise TableError(f"{mode}: lagged grids without a settled one")
            self.lagged[mode] = {}
            for offset in sorted(offsets):
                if not offset > 0:
                    raise TableError(f"{mode}: a hold offset must be positive, not {offset}")
                self.lagged[mode][float(offset)] = _grid(mode, offsets[offset], rows=1)

    def offsets(self, mode):
        """The hold offsets of a mode, zero first."""
        return [0.0] + list(self.lagged.get(mode, {}))

    # Look-ups
    def v1(self, mode, vrect, current, offset=0.0):
        return self._lagged(mode, "v1_v", vrect, current, offset)

    def quadrature(self, mode, vrect, current, offset=0.0):
        return self._lagged(mode, "vquad_v", vrect, current, offset)

    def dc_current(self, mode, vrect, current, offset=0.0):
        return self._lagged(mode, "idc_a", vrect, current, offset)

    def input_power(self, mode, vrect, current, offset=0.0):
        return self._lagged(mode, "power_w", vrect, current, offset)

    def efficiency(self, mode, vrect, current):
        """VRECT times the DC output over the input power, zero where no power flows in."""
        vrect = numpy.asarray(vrect, dtype=float)
        output = vrect * self.dc_current(mode, vrect, current)
        power = self.input_power(mode, vrect, current)
        safe = numpy.where(power > 0, power, 1.0)
        return _plain(numpy.where(power > 0, output / safe, 0.0))

    def source_resistance(self, mode, vrect, current, rcoil=RCOIL):
        """-dVRECT/dIdc along the steady states of one source amplitude A = rcoil*I + V1.

        The partial slopes are those of the bilinear surface in the cell that holds the point,
        taken at the point clamped onto the grid. Holding A fixed ties the loop current to VRECT
        by dI/dVRECT = -(dV1/dVRECT) / (rcoil + dV1/dI). The output then changes by
        dIdc/dVRECT + dIdc/dI * dI/dVRECT per volt, and the source resistance is minus its inverse.
        """
        v1_v, v1_i = self._slopes(mode, "v1_v", vrect, current)
        idc_v, idc_i = self._slopes(mode, "idc_a", vrect, current)
        current_per_volt = -v1_v / (rcoil + v1_i)
        slope = idc_v + idc_i * current_per_volt
        return _plain(numpy.where(slope != 0, -1 / numpy.where(slope != 0, slope, 1.0), numpy.inf))

    # Hold offsets
    def _lagged(self, mode, name, vrect, current, offset):
        if mode not in self.grids:
            raise TableError(f"no mode {mode!r}, only {', '.join(MODES)}")
        offsets = self.offsets(mode)
        offset = min(max(float(offset), 0.0), offsets[-1])
        settled = self._interpolate(self.grids[mode], name, vrect, current)
        if offset == 0.0 or len(offsets) == 1:
            return settled
        index = min(int(numpy.searchsorted(offsets, offset, side="right")) - 1, len(offsets) - 2)
        low, high = offsets[index], offsets[index + 1]
        changes = [0.0 if step == 0.0 else self._change(mode, step, name, vrect, current) for step in (low, high)]
        fraction = (offset - low) / (high - low)
        return _plain(settled + changes[0] + fraction * (changes[1] - changes[0]))

    def _change(self, mode, offset, name, vrect, current):
        """A lagged grid's figure less the settled one, at VRECT clamped onto the lagged grid's levels."""
        grid = self.lagged[mode][offset]
        clamped = numpy.clip(numpy.asarray(vrect, dtype=float), grid[0][0], grid[0][-1])
        return (numpy.asarray(self._interpolate(grid, name, clamped, current))
                - self._interpolate(self.grids[mode], name, clamped, current))

    # Bilinear surface
    def _cell(self, grid, vrect, current):
        axis_v, axis_i, arrays = grid
        vrect = numpy.clip(numpy.asarray(vrect, dtype=float), axis_v[0], axis_v[-1])
        current = numpy.clip(numpy.asarray(current, dtype=float), axis_i[0], axis_i[-1])
        if len(axis_v) == 1:
            axis_v, arrays = _widened(axis_v, arrays)
        row = numpy.clip(numpy.searchsorted(axis_v, vrect, side="right") - 1, 0, len(axis_v) - 2)
        column = numpy.clip(numpy.searchsorted(axis_i, current, side="right") - 1, 0, len(axis_i) - 2)
        width_v = axis_v[row + 1] - axis_v[row]
        width_i = axis_i[column + 1] - axis_i[column]
        s = (vrect - axis_v[row]) / width_v
        t = (current - axis_i[column]) / width_i
        return arrays, row, column, s, t, width_v, width_i

    def _interpolate(self, grid, name, vrect, current):
        arrays, row, column, s, t, _, _ = self._cell(grid, vrect, current)
        values = arrays[name]
        value = ((1 - s) * (1 - t) * values[row, column] + s * (1 - t) * values[row + 1, column]
                 + (1 - s) * t * values[row, column + 1] + s * t * values[row + 1, column + 1])
        return _plain(value)

    def _slopes(self, mode, name, vrect, current):
        if mode not in self.grids:
            raise TableError(f"no mode {mode!r}, only {', '.join(MODES)}")
        arrays, row, column, s, t, width_v, width_i = self._cell(self.grids[mode], vrect, current)
        values = arrays[name]
        low_v = (1 - t) * (values[row + 1, column] - values[row, column])
        high_v = t * (values[row + 1, column + 1] - values[row, column + 1])
        low_i = (1 - s) * (values[row, column + 1] - values[row, column])
        high_i = s * (values[row + 1, column + 1] - values[row + 1, column])
        return (low_v + high_v) / width_v, (low_i + high_i) / width_i

    # Files
    def save(self, path):
        lines = [f"# rectifier table, corner = {self.corner}", ",".join(COLUMNS)]
        for mode in self.grids:
            grids = [(0.0, self.grids[mode])] + list(self.lagged.get(mode, {}).items())
            for offset, (axis_v, axis_i, arrays) in grids:
                for row, vrect in enumerate(axis_v):
                    for column, current in enumerate(axis_i):
                        fields = [mode, f"{offset:.6g}", f"{vrect:.6g}", f"{current:.6g}"]
                        fields += [f"{arrays[name][row, column]:.9g}" for name in VALUES]
                        lines.append(",".join(fields))
        Path(path).write_text("\n".join(lines) + "\n")

    @classmethod
    def load(cls, path):
        """A saved table; a table written before the hold offsets, without offset_v, is read as settled."""
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no rectifier table")
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
        if len(lines) < 2 or not lines[0].startswith("#") or "corner =" not in lines[0]:
            raise TableError(f"{path}: the first line must name the corner ('# rectifier table, corner = NAME')")
        corner = lines[0].split("corner =", 1)[1].strip()
        names = [name.strip() for name in lines[1].split(",")]
        required = [name for name in COLUMNS if name != "offset_v"]
        missing = [name for name in required if name not in names]
        if missing:
            raise TableError(f"{path}: no column {', '.join(missing)}")
        index = {name: names.index(name) for name in required}
        numbers_from = required[1:]

        # Read rows
        rows = {}
        for number, line in enumerate(lines[2:], start=3):
            fields = [field.strip() for field in line.split(",")]
            if len(fields) != len(names):
                raise TableError(f"{path}:{number}: {len(fields)} fields where the header names {len(names)}")
            mode = fields[index["mode"]]
            if mode not in MODES:
                raise TableError(f"{path}:{number}: unknown mode {mode!r}")
            try:
                numbers = [float(fields[index[name]]) for name in numbers_from]
                offset = float(fields[names.index("offset_v")]) if "offset_v" in names else 0.0
            except ValueError:
                raise TableError(f"{path}:{number}: not a number in {line!r}") from None
            if not all(math.isfinite(value) for value in numbers + [offset]):
                raise TableError(f"{path}:{number}: not a finite number in {line!r}")
            rows.setdefault((mode, offset), []).append(numbers)

        # Rebuild each grid, VRECT outer and current inner
        if not any(mode == "passive" and offset == 0.0 for mode, offset in rows):
            raise TableError(f"{path}: no passive rows")
        grids, lagged = {}, {}
        for (mode, offset), found in rows.items():
            label = mode if offset == 0.0 else f"{mode} at offset {offset:g} V"
            table = numpy.array(found)
            vrect = _axis(table[:, 0], path, label, "vrect_v", least=2 if offset == 0.0 else 1)
            current = _axis(table[:, 1], path, label, "current_a")
            if len(table) != len(vrect) * len(current):
                raise TableError(f"{path}: {label} has {len(table)} rows, not a {len(vrect)} by {len(current)} grid")
            expected_v = numpy.repeat(vrect, len(current))
            expected_i = numpy.tile(current, len(vrect))
            if not (numpy.array_equal(table[:, 0], expected_v) and numpy.array_equal(table[:, 1], expected_i)):
                raise TableError(f"{path}: {label} rows are not in grid order (VRECT outer, current inner, both rising)")
            shape = (len(vrect), len(current))
            values = {name: table[:, 2 + offset_index].reshape(shape) for offset_index, name in enumerate(VALUES)}
            if offset == 0.0:
                grids[mode] = (vrect, current, values)
            else:
                lagged.setdefault(mode, {})[offset] = (vrect, current, values)
        return cls(corner, grids, lagged)


def _widened(axis_v, arrays):
    """A grid of one VRECT level as two equal rows a volt apart, so the bilinear look-up reads it flat."""
    return (numpy.array([axis_v[0], axis_v[0] + 1.0]),
            {name: numpy.repeat(array, 2, axis=0) for name, array in arrays.items()})


def _grid(mode, grid, rows=2):
    """One grid checked: strictly rising axes and every figure on the full grid; a lagged grid may hold
    a single VRECT level."""
    vrect, current, values = grid
    vrect = numpy.asarray(vrect, dtype=float)
    current = numpy.asarray(current, dtype=float)
    for name, axis, least in (("vrect_v", vrect, rows), ("current_a", current, 2)):
        if axis.ndim != 1 or len(axis) < least:
            raise TableError(f"{mode}: {name} needs at least {least} point{'s' if least > 1 else ''}")
        if numpy.any(numpy.diff(axis) <= 0):
            raise TableError(f"{mode}: {name} is not strictly increasing")
    arrays = {}
    for name in VALUES:
        array = numpy.asarray(values[name], dtype=float)
        if array.shape != (len(vrect), len(current)):
            raise TableError(f"{mode}: {name} is not a {len(vrect)} by {len(current)} grid")
        arrays[name] = array
    return vrect, current, arrays


def _plain(value):
    return value if numpy.ndim(value) else float(value)


def _axis(column, path, mode, name, least=2):
    """The distinct values of one grid axis in the order of first appearance, which must rise."""
    seen = []
    for value in column:
        if value not in seen:
            seen.append(value)
    axis = numpy.array(seen)
    if len(axis) < least:
        raise TableError(f"{path}: {mode} {name} needs at least {least} points")
    if numpy.any(numpy.diff(axis) <= 0):
        raise TableError(f"{path}: {mode} {name} is not monotonic")
    return axis


# Measurement
def level_windows(levels=CURRENT_LEVELS, opening=OPENING_CYCLES, ramp=RAMP_CYCLES, hold=HOLD_CYCLES):
    """End time of each level of the staircase; the first level also holds the opening cycles."""
    first = opening + hold
    return [(first + index * (ramp + hold)) * PERIOD for index in range(len(levels))]


def harmonics(time, voltage, current, begin, end, frequency=FREQUENCY):
    """In-phase and quadrature fundamentals of the voltage against sin(wt), and the mean power.

    The window must hold whole carrier cycles of the drive, whose phase is sin(wt) from time zero.
    """
    inside = (time > begin) & (time < end)
    points = numpy.concatenate(([begin], time[inside], [end]))
    voltage = numpy.interp(points, time, voltage)
    current = numpy.interp(points, time, current)
    span = end - begin
    omega = 2 * math.pi * frequency
    in_phase = 2 / span * numpy.trapezoid(voltage * numpy.sin(omega * points), points)
    quadrature = 2 / span * numpy.trapezoid(voltage * numpy.cos(omega * points), points)
    power = numpy.trapezoid(voltage * current, points) / span
    return in_phase, quadrature, power


def mean(time, signal, begin, end):
    inside = (time > begin) & (time < end)
    points = numpy.concatenate(([begin], time[inside], [end]))
    return numpy.trapezoid(numpy.interp(points, time, signal), points) / (end - begin)


def phasor(time, signal, begin, end, frequency=FREQUENCY):
    """Fundamental of a signal over whole cycles as a complex amplitude, sin(wt) real and cos(wt) imaginary."""
    in_phase, quadrature, _ = harmonics(time, signal, signal, begin, end, frequency)
    return complex(in_phase, quadrature)


def measure(time, rf1, rf2, drive, supply, ready, vrect, levels):
    """Figures of every drive level of one staircase run from its last cycle, and their drift from the
    first whole cycle after the ramp.

    V1 and the quadrature part are the input fundamental taken along the loop current's own phase.
    """
    if len(time) < 2 or time[-1] < level_windows(levels)[-1] * (1 - 1e-6):
        raise spice.SpiceError("the run stops before the last drive level ends")
    voltage = rf1 - rf2
    found = []
    for end in level_windows(levels):
        last = (end - PERIOD, end)
        before = (end - HOLD_CYCLES * PERIOD, end - (HOLD_CYCLES - 1) * PERIOD)
        current = phasor(time, drive, *last)
        direction = current / abs(current) if abs(current) > 0 else 1.0
        fundamental = phasor(time, voltage, *last) / direction
        fundamental_before = phasor(time, voltage, *before) / direction
        _, _, power = harmonics(time, voltage, drive, *last)

        # Current into the holding source is what the rectifier charges VRECT with
        idc = mean(time, supply, *last)
        idc_before = mean(time, supply, *before)
        inside = (time >= last[0]) & (time <= last[1])
        is_ready = float(numpy.min(ready[inside]) > vrect / 2) if numpy.any(inside) else 0.0
        found.append({"current_a": abs(current), "v1_v": fundamental.real, "vquad_v": fundamental.imag, "idc_a": idc,
                      "power_w": power, "ready": is_ready, "v1_drift_v": fundamental.real - fundamental_before.real,
                      "idc_drift_a": idc - idc_before})
    return found


def resample(points, currents):
    """Figures at the table's currents, interpolated along the measured loop currents; a current above the
    largest measured one reads the largest. At zero current the input fundamental and power are zero, and
    the DC output is that of the weakest drive, which does not conduct: the draw of the bias and drivers."""
    ordered = sorted(points, key=lambda point: point["current_a"])
    measured = numpy.array([0.0] + [point["current_a"] for point in ordered])
    if numpy.any(numpy.diff(measured) <= 0):
        raise spice.SpiceError("two drive levels gave the same loop current")
    at_rest = {name: 0.0 for name in VALUES}
    at_rest["idc_a"] = min(ordered[0]["idc_a"], 0.0)
    at_rest["ready"] = ordered[0]["ready"]
    rows = []
    for current in currents:
        row = {"current_a": current}
        for name in VALUES:
            values = numpy.array([at_rest[name]] + [point[name] for point in ordered])
            row[name] = float(numpy.interp(current, measured, values))
        rows.append(row)
    return rows


def drive_levels(mode, vrect):
    """Source amplitudes of one run: steps around the onset of conduction, then steps of loop current."""
    onset = vrect + ONSET_DROP[mode]
    levels = [onset * step for step in ONSET_STEPS]
    levels += [levels[-1] + DRIVE_RESISTANCE * current for current in DRIVE_CURRENTS]
    return tuple(levels)


# Decks
def staircase(levels=CURRENT_LEVELS):
    """PWL points of the drive amplitude, ramping from each level to the next."""
    ends = level_windows(levels)
    points = [(0.0, levels[0])]
    for index, end in enumerate(ends[:-1]):
        points += [(end, levels[index]), (end + RAMP_CYCLES * PERIOD, levels[index + 1])]
    # End flat past the stop time, because a B-source pwl extrapolates its last segment
    points.append((ends[-1] + PERIOD, levels[-1]))
    return points


def deck_body(mode, vrect, levels, offsets=(0.0,), step=MAX_STEP):
    """One held VRECT, with a staircase run for each hold offset in turn."""
    enable = "vrect" if mode == "active" else "0"
    amplitude = ", ".join(f"{time:.6e}, {value:.6e}" for time, value in staircase(levels))
    stop = level_windows(levels)[-1]
    body = f"""
* Rectifier, active diodes and their early bias, with the large segments off as below the clamp
* The early bias's own enable is left to itself, because the table sets the mode.
xrect rf1 rf2 vrect small1 small2 gl1 gl2 gate1 gate2 0 rectifier
xad1 rf1 vrect gs1 gl1 hold1 {enable} 0 ib_ad1 0 active_diode
xad2 rf2 vrect gs2 gl2 hold2 {enable} 0 ib_ad2 0 active_diode
xearly vrect vref 0 0 ib_ad1 ib_ad2 handover 0 early_bias
vref_source vref_in 0 {{vref}}
rref vref_in vref 10k

* Hold offsets: the passive gates sit below their hold nodes by the offset, and so does the small
* segment's gate while its diode is passive
vlag1 hold1 gate1 0
vlag2 hold2 gate2 0
vsmall1 gs1 small1 0
vsmall2 gs2 small2 0

* Wire loads of the top level
xwire_rf1 rf1 0 cparasitic c=120f
xwire_rf2 rf2 0 cparasitic c=120f
xwire_vrect vrect 0 cparasitic c=250f
xwire_ad1 ib_ad1 0 cparasitic c=30f
xwire_ad2 ib_ad2 0 cparasitic c=30f
xwire_handover handover 0 cparasitic c=30f

* VRECT held, source amplitude as a staircase through the damped coil network
* The transient starts from the operating point at the held VRECT, where the early bias is on and
* the drivers' ready signal is already up, so no 2 us wait is simulated before the active levels.
vhold vrect 0 {vrect}
bdrive source rf2 v = pwl(time, {amplitude}) * sin({2 * math.pi * FREQUENCY:.10e} * time)
rdrive source coil {DRIVE_RESISTANCE:g}
ldrive coil tuned {INDUCTANCE:g}
cdrive tuned drive {TUNING:g}
vdrive drive rf1 0

* Allow the operating point more Newton iterations, because gmin and source stepping fail at some
* held VRECT values (active at 2.2 V, tt)
.option itl1=1000
* The table runs use the sparse solver: on the configuration's KLU the operating point of the passive
* run at 2.8 V came out as nan at slow_cold (model bench of the CI run of commit 158b277), and these
* block runs do not suffer the whole circuit's fill-in at slow_cold.
.option sparse

.control
set num_threads=1
set wr_singlescale
save v(rf1) v(rf2) i(vdrive) i(vhold) v(xad1.ready) v(xad2.ready)
"""
    for index, offset in enumerate(offsets):
        small = offset if mode == "passive" else 0.0
        body += f"""
* Hold offset {offset:g} V
alter vlag1 dc = {offset:g}
alter vlag2 dc = {offset:g}
alter vsmall1 dc = {small:g}
alter vsmall2 dc = {small:g}
tran {step:.3g} {stop:.6e} 0 {step:.3g}
wrdata staircase_{index}.dat v(rf1) v(rf2) i(vdrive) i(vhold) v(xad1.ready) v(xad2.ready)
"""
    return body + ".endc\n"


def run_name(mode, vrect):
    return f"{mode}_{vrect:.2f}".replace(".", "v")


def corner_name(header):
    first = Path(header).read_text().splitlines()[:1]
    name = first[0].lstrip("*").strip() if first else ""
    return name if name and " " not in name else Path(header).parent.name


def read_run(folder, vrect, levels, index=0):
    path = Path(folder) / f"staircase_{index}.dat"
    if not path.is_file():
        raise spice.SpiceError(f"{path}: no data file")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise spice.SpiceError(f"{path}: unreadable ({error})") from None
    if data.shape[1] != 7 or len(data) < 2:
        raise spice.SpiceError(f"{path}: expected 7 columns and some rows")
    time, rf1, rf2, drive, supply, ready1, ready2 = data.T
    return measure(time, rf1, rf2, drive, supply, numpy.minimum(ready1, ready2), vrect, levels)


def check_physical(mode, vrect, points):
    """Reject a run whose output exceeds what an ideal full-wave rectifier of its current gives."""
    for point in points:
        limit = 1.1 * 2 / math.pi * point["current_a"] + 50e-6
        if point["idc_a"] > limit or abs(point["v1_v"]) > 4 / math.pi * vrect + 10:
            raise spice.SpiceError(
                f"{mode} at {vrect} V, {point['current_a'] * 1e3:g} mA: Idc {point['idc_a'] * 1e3:.3g} mA and "
                f"V1 {point['v1_v']:.3g} V are outside the physical range, so the run ran away")


def build(folder, header, netlist, parallel=3, modes=MODES, runs=RUNS):
    """Run the staircase decks of the corner for the given modes and return its table."""
    folder = Path(folder)
    names = {run_name(mode, vrect): (mode, vrect) for mode in modes for vrect in runs[mode]}

    # Run every deck, then repeat those that stopped on the timestep with smaller steps
    waiting = list(names)
    for step in (MAX_STEP,) + RETRY_STEPS:
        decks = {}
        for name in waiting:
            mode, vrect = names[name]
            title = f"Rectifier table, {mode}, VRECT {vrect} V"
            body = deck_body(mode, vrect, drive_levels(mode, vrect), runs[mode][vrect], step=step)
            decks[name] = spice.deck(title, header, netlist, body)
        try:
            spice.run_decks(folder, decks, parallel=parallel)
            break
        except spice.SpiceError:
            logs = {name: (folder / name / "run.log").read_text() for name in decks}
            failed = [name for name, text in logs.items() if "Timestep too small" in text]
            others = [name for name, text in logs.items()
                      if name not in failed and re.search(r"^\s*error\b", text, re.IGNORECASE | re.MULTILINE)]
            if others or not failed or step == RETRY_STEPS[-1]:
                raise
            print(f"rectifier table: {', '.join(failed)} stopped on the timestep, repeating with a smaller one",
                  flush=True)
            waiting = failed
    return gather(folder, header, modes, runs)


def gather(folder, header, modes=MODES, runs=RUNS):
    """The table from the staircase runs in folder: a grid per mode and offset, I = 0 being zero output
    by definition."""
    folder = Path(folder)
    grids, lagged = {}, {}
    for mode in modes:
        offsets = sorted({offset for levels in runs[mode].values() for offset in levels})
        for offset in offsets:
            axis_v = numpy.array([vrect for vrect in sorted(runs[mode]) if offset in runs[mode][vrect]])
            axis_i = numpy.array((0.0,) + MODE_LEVELS[mode])
            values = {name: numpy.zeros((len(axis_v), len(axis_i))) for name in VALUES}
            for row, vrect in enumerate(axis_v):
                index = runs[mode][vrect].index(offset)
                measured = read_run(folder / run_name(mode, vrect), vrect, drive_levels(mode, vrect), index)
                points = resample(measured, MODE_LEVELS[mode])
                check_physical(mode, vrect, points)
                for column, point in enumerate(points, start=1):
                    for name in VALUES:
                        values[name][row, column] = point[name]
                values["ready"][row, 0] = values["ready"][row, 1]
            if offset == 0.0:
                grids[mode] = (axis_v, axis_i, values)
            else:
                lagged.setdefault(mode, {})[offset] = (axis_v, axis_i, values)
    return RectifierTable(corner_name(header), grids, lagged)


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    header, netlist = spice.corner_files()
    if not os.environ.get("SIGNOFF_DIR"):
        raise spice.SpiceError("SIGNOFF_DIR not set: run this through signoff")
    out = Path(os.environ["SIGNOFF_DIR"])
    out.mkdir(parents=True, exist_ok=True)

    # Run the staircases
    print(f"rectifier table: {sum(len(runs) for runs in RUNS.values())} runs in {out / 'rectifier'}", flush=True)
    begin = child_cpu_seconds()
    table = build(out / "rectifier", header, netlist)
    cpu = child_cpu_seconds() - begin
    table.save(out / "rectifier_table.csv")
    print(f"rectifier table: written to {out / 'rectifier_table.csv'} at corner {table.corner}", flush=True)

    # Report against the ideal full-wave rectifier
    print(f"table_cpu_s = {cpu:.1f}")
    for mode in table.grids:
        axis_v, axis_i, arrays = table.grids[mode]
        worst_v1 = numpy.max(numpy.abs(arrays["v1_drift_v"][:, 1:]) / numpy.abs(arrays["v1_v"][:, 1:]).clip(0.1))
        worst_idc = numpy.max(numpy.abs(arrays["idc_drift_a"][:, 1:]) / (2 / math.pi * axis_i[1:]))
        print(f"{mode}_settle_v1_pct = {100 * worst_v1:.3f}")
        print(f"{mode}_settle_idc_pct = {100 * worst_idc:.3f}")
        unready = [vrect for vrect, ready in zip(axis_v, arrays["ready"][:, -1]) if mode == "active" and not ready]
        if unready:
            print(f"rectifier table: active drivers not ready at VRECT {', '.join(f'{v:g}' for v in unready)} V")
    for mode, vrect, current in (("passive", 1.8, 2e-3), ("active", 1.8, 2e-3), ("passive", 2.4, 2e-3),
                                 ("active", 2.4, 2e-3), ("active", 2.4, 8e-3)):
        if mode not in table.grids:
            continue
        label = f"{mode}_{vrect:g}v_{current * 1e3:g}ma".replace(".", "p")
        v1 = table.v1(mode, vrect, current)
        idc = table.dc_current(mode, vrect, current)
        print(f"{label}_v1_v = {v1:.4f}")
        print(f"{label}_idc_ma = {idc * 1e3:.4f}")
        print(f"{label}_v1_ratio = {v1 / (4 / math.pi * vrect):.4f}")
        print(f"{label}_idc_ratio = {idc / (2 / math.pi * current):.4f}")
        print(f"{label}_efficiency_pct = {100 * table.efficiency(mode, vrect, current):.2f}")
        print(f"{label}_source_ohm = {table.source_resistance(mode, vrect, current):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, TableError) as error:
        print(f"rectifier table: {error}", file=sys.stderr)
        sys.exit(1)
