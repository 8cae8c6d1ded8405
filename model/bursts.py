"""Duty-cycled burst train on the averaged model"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from model import loop, startup
from model.timing import BIAS_LEVEL

RANGE_MINIMUM = {"low": 2.2, "high": 3.0}
MAXIMUM_AMPLITUDE = 5.0

# A rise below the specification's lowest rising threshold is false, and so is PGOOD still high
# below the level at which the brown-out row wants it low
RISE_MINIMUM = {"low": 1.536, "high": 2.304}
BROWNOUT_MINIMUM = 1.0


@dataclass
class Settings:
    range_name: str = "low"
    trains: int = 200
    bursts: int = 50
    on_time: float = 20e-6
    off_shortest: float = 1e-6
    off_longest: float = 100e-6
    load_current: float = 2e-3
    dt: float = 4e-9
    dt_off: float = 50e-9
    fine_off: float = 2e-6
    seed: int = 1


class GridTable:
    """The rectifier table resampled on a regular grid, for look-ups of whole arrays at once."""

    def __init__(self, table, vrect_top=3.6, current_top=50e-3, vrect_points=73, current_points=201):
        self.vrects = numpy.linspace(0.0, vrect_top, vrect_points)
        self.currents = numpy.linspace(0.0, current_top, current_points)
        self.v1 = numpy.zeros((2, vrect_points, current_points))
        self.quadrature = numpy.zeros((2, vrect_points, current_points))
        self.dc = numpy.zeros((2, vrect_points, current_points))
        # The active rows below about 1 mA did not settle within their drive levels and some read a
        # negative V1, which would pump the coil from the storage once RF is off, so V1 is kept at zero or above.
        for mode_index, mode in enumerate(("passive", "active")):
            for row, vrect in enumerate(self.vrects):
                for column, current in enumerate(self.currents):
                    self.v1[mode_index, row, column] = max(table.v1(mode, vrect, current), 0.0)
                    self.quadrature[mode_index, row, column] = table.quadrature(mode, vrect, current)

                    # No more DC power out than fundamental power in, which the same rows can break
                    power_in = 0.5 * self.v1[mode_index, row, column] * current
                    self.dc[mode_index, row, column] = min(table.dc_current(mode, vrect, current),
                                                           power_in / max(vrect, 0.1))

    def lookup(self, active, vrect, current):
        """V1, quadrature and Idc for arrays of mode (bool), VRECT and loop current, bilinear, clamped at the edges."""
        x = numpy.clip(vrect / self.vrects[-1] * (len(self.vrects) - 1), 0, len(self.vrects) - 1.000001)
        y = numpy.clip(current / self.currents[-1] * (len(self.currents) - 1), 0, len(self.currents) - 1.000001)
        row, column = x.astype(int), y.astype(int)
        fx, fy = x - row, y - column
        mode = active.astype(int)
        values = []
        for grid in (self.v1, self.quadrature, self.dc):
            low = grid[mode, row, column] * (1 - fy) + grid[mode, row, column + 1] * fy
            high = grid[mode, row + 1, column] * (1 - fy) + grid[mode, row + 1, column + 1] * fy
            values.append(low * (1 - fx) + high * fx)
        return values


def holding_amplitude(table, threshold, load_current, supply_current, source=loop.Source()):
    """Lowest amplitude that holds VRECT at the falling threshold with the load, active switches:
    |A| = |Rcoil I + V1 + j Vq| at the current whose Idc carries the load."""
    current = loop.current_for_output(table, "active", threshold, load_current + supply_current)
    if current is None:
        return math.inf

    # The quadrature part of the rectifier's fundamental takes its share of the amplitude too
    return abs(complex(source.rcoil * current + table.v1("active", threshold, current),
                       table.quadrature("active", threshold, current)))


def run(table, timing, sequence, detector_noise, settings, source=loop.Source(), report=print):
    """Count missed and false power-good events over trains x bursts, each train a die of its own."""
    rng = numpy.random.default_rng(settings.seed)
    grid = table if isinstance(table, GridTable) else GridTable(table)
    name = settings.range_name
    trains = settings.trains
    hold = holding_amplitude(table, timing.thresholds[f"fall_{name}"], settings.load_current, timing.supply_current, source)

    # Each train is a die: its own threshold shift from offset and divider mismatch
    shift = rng.normal(0.0, math.hypot(detector_noise["offset_sigma"], detector_noise["divider_sigma"]), trains)
    noise_rms, noise_time = detector_noise["noise_rms"], detector_noise["noise_time"]

    # Burst schedule
    amplitudes = rng.uniform(RANGE_MINIMUM[name], MAXIMUM_AMPLITUDE, (trains, settings.bursts))
    offs = numpy.exp(rng.uniform(math.log(settings.off_shortest), math.log(settings.off_longest), (trains, settings.bursts)))

    detector = startup.Detector(timing, name, trains, shift)
    current = numpy.zeros(trains, complex)
    vrect = numpy.zeros(trains)
    noise = numpy.zeros(trains)
    enabled = numpy.zeros(trains, bool)
    active_at = numpy.full(trains, math.inf)
    release_at = numpy.full(trains, math.inf)
    ready_delay = sequence.ready_delays[name]
    release_delay = sequence.release_delays[name]

    wakes, startups, missed, false, below_hold_edges = [], [], 0, 0, 0
    on_steps = int(round(settings.on_time / settings.dt))
    fine_steps = int(round(settings.fine_off / settings.dt))

    def drain(level, load_on):
        internal = timing.supply_current * numpy.minimum(1.0, level / BIAS_LEVEL)
        return internal + numpy.where(load_on, settings.load_current, 0.0) * (level > 0.1)

    def rates(drive, current_now, vrect_now, active, load_on):
        magnitude = numpy.abs(current_now)
        v1, quadrature, dc = grid.lookup(active, numpy.maximum(vrect_now, 0.0), magnitude)
        direction = numpy.where(magnitude > 0, current_now / numpy.maximum(magnitude, 1e-30), 1.0)
        fundamental = (v1 + 1j * quadrature) * direction
        return ((drive - source.rcoil * current_now - fundamental) / (2 * source.inductance),
                (dc - drain(vrect_now, load_on)) / source.storage)

    def advance(time, dt, drive, running):
        nonlocal current, vrect, noise
        active = time >= active_at
        load_on = time >= release_at
        k1 = rates(drive, current, vrect, active, load_on)
        k2 = rates(drive, current + dt / 2 * k1[0], vrect + dt / 2 * k1[1], active, load_on)
        k3 = rates(drive, current + dt / 2 * k2[0], vrect + dt / 2 * k2[1], active, load_on)
        k4 = rates(drive, current + dt * k3[0], vrect + dt * k3[1], active, load_on)
        new_current = current + dt / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])

        # Without drive the loop current decays with 2L/Rcoil, about 0.5 us. Below 0.1 mA the rectifier's
        # input impedance is tens of kohm, which makes the loop too stiff for these steps, so it is ended there.
        if numpy.isscalar(drive) and drive == 0:
            new_current = numpy.where(numpy.abs(new_current) < 0.1e-3, 0.0, new_current)
        new_vrect = numpy.maximum(vrect + dt / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1]), 0.0)
        new_vrect = sequence.settle_shunt(new_vrect, dt / source.storage)
        current = numpy.where(running, new_current, current)
        vrect = numpy.where(running, new_vrect, vrect)

        # Detector, with noise correlated over noise_time
        decay = math.exp(-dt / noise_time)
        noise = decay * noise + noise_rms * math.sqrt(1 - decay ** 2) * rng.standard_normal(trains)
        rising, falling = detector.advance(time, vrect, dt, noise, running, sequence.brownout_level)
        release_at[rising] = time + release_delay
        release_at[falling] = math.inf

        # Active diodes, enabled above the hand-over level or by PGOOD, ready after their delay
        enabled[:], active_at[:] = sequence.hand_over(vrect, detector.pgood, enabled, active_at, time, ready_delay)
        return rising, falling

    for burst in range(settings.bursts):
        drive_amplitude = amplitudes[:, burst]
        wakes.append(vrect.copy())
        rose_at = numpy.where(detector.pgood, 0.0, math.nan)
        fell_while_on = numpy.zeros(trains, bool)
        false_seen = numpy.zeros(trains, bool)
        everyone = numpy.ones(trains, bool)
        edges = numpy.zeros(trains, int)

        # RF on, then the first microseconds without it, in fine steps
        for step_index in range(on_steps + fine_steps):
            time = step_index * settings.dt
            drive = drive_amplitude if step_index < on_steps else 0.0
            rising, falling = advance(time, settings.dt, drive, everyone)
            rose_at = numpy.where(rising & numpy.isnan(rose_at), time, rose_at)
            edges += rising | falling
            if step_index < on_steps:
                fell_while_on |= falling
            false_seen |= (rising & (vrect < RISE_MINIMUM[name])) | (detector.pgood & (vrect < BROWNOUT_MINIMUM))

        # The rest of the gap in coarse steps, each train until its own gap ends
        gap = offs[:, burst] - settings.fine_off
        time = (on_steps + fine_steps) * settings.dt
        elapsed = 0.0
        while numpy.any(elapsed < gap):
            running = elapsed < gap
            current[:] = 0.0
            rising, _ = advance(time, settings.dt_off, 0.0, running)
            false_seen |= running & ((rising & (vrect < RISE_MINIMUM[name])) | (detector.pgood & (vrect < BROWNOUT_MINIMUM)))
            elapsed += settings.dt_off
            time += settings.dt_off

        held = drive_amplitude >= hold
        missed += int(numpy.sum(held & (numpy.isnan(rose_at) | fell_while_on)))
        false += int(numpy.sum(false_seen))
        below_hold_edges += int(numpy.sum(numpy.where(held, 0, edges)))
        startups.append(rose_at)
        if (burst + 1) % max(1, settings.bursts // 10) == 0:
            report(f"bursts: {burst + 1} of {settings.bursts} per train, missed {missed}, false {false}")

    return {
        "bursts": trains * settings.bursts,
        "holding_amplitude_v": hold,
        "missed": missed,
        "false": false,
        "edges_below_holding": below_hold_edges,
        "amplitudes": amplitudes,
        "wakes": numpy.array(wakes).T,
        "startups": numpy.array(startups).T,
    }
