"""Passive gate hold from block runs"""

import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy

from model import spice

VRECT_AXIS = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.4, 2.6, 2.8, 3.0, 3.4)
HOLD_STEP = 0.05
CAPACITANCE_LEVELS = (0.6, 1.4, 2.2, 3.0)
# The capacitance is read just above the settled level, where the replica is off; with the replica on,
# the delay of its gate divider makes the node look inductive at any frequency.
ABOVE_SETTLED = 0.05
FREQUENCY = 1e6

# Swing run
# VRECT rises from rest to the 1.6 V range's minimum peak input while the rf nodes swing as a lossless
# full-wave input, and the capacitances are scaled to follow the node over the rise and the approach.
CARRIER_HZ = 13.56e6
SWING_START = 10e-9
SWING_RISE = 300e-9
SWING_TOP = 2.2
SWING_STOP = 1e-6
FIT_WINDOW = (0.1e-6, 0.45e-6)
SCALES = tuple(round(1.0 + 0.05 * step, 2) for step in range(13))


# Rectifier and both active diodes, disabled as before the hand-over, with the top level's wire loads
DISABLED_RECTIFIER = """xrect rf1 rf2 vrect gs1 gs2 gl1 gl2 hold1 hold2 0 rectifier
xad1 rf1 vrect gs1 gl1 hold1 0 0 ib_ad1 0 active_diode
xad2 rf2 vrect gs2 gl2 hold2 0 0 ib_ad2 0 active_diode
xwire_rf1 rf1 0 cparasitic c=120f
xwire_rf2 rf2 0 cparasitic c=120f
xwire_ad1 ib_ad1 0 cparasitic c=30f
xwire_ad2 ib_ad2 0 cparasitic c=30f"""


class HoldError(Exception):
    pass


@dataclass
class HoldChain(spice.JsonRecord):
    """The hold node of one passive gate at one corner, and the gate of its replica.

    currents[i][j] is the chain's current into the node with VRECT at vrect_axis[i] and the node held
    at hold_axis[j], and gates[i][j] the replica's gate there. The replica's gate hangs between the
    node and vss on the upper and lower resistors, and its own capacitance makes it lag the node on
    a fast rise, which raises the replica's current. The node's capacitance to vss, its coupling to
    VRECT and the gate's capacitance are read at the VRECT levels of capacitance_axis, with the rf
    nodes at their cycle mean of VRECT/2, then scaled by swing_scale, so that the node follows a run
    with the rf nodes swinging at the carrier. The passive gate inverts on the conducting half cycles,
    so it loads the node more than the small-signal figure shows.
    """
    error = HoldError
    kind = "hold"

    corner: str
    vrect_axis: list
    hold_axis: list
    currents: list
    gates: list
    upper: float
    lower: float
    capacitance_axis: list
    capacitances: list
    couplings: list
    gate_capacitances: list
    swing_scale: float = 1.0

    def check(self):
        vrect, hold = numpy.asarray(self.vrect_axis, float), numpy.asarray(self.hold_axis, float)
        if len(vrect) < 2 or len(hold) < 2 or numpy.any(numpy.diff(vrect) <= 0) or numpy.any(numpy.diff(hold) <= 0):
            raise HoldError("the VRECT and hold axes need two or more rising points")
        for name in ("currents", "gates"):
            grid = numpy.asarray(getattr(self, name), float)
            if grid.shape != (len(vrect), len(hold)) or not numpy.all(numpy.isfinite(grid)):
                raise HoldError(f"the {name} are not a finite {len(vrect)} by {len(hold)} grid")
        if not (self.upper > 0 and self.lower > 0):
            raise HoldError("a divider resistance is not positive")
        levels = numpy.asarray(self.capacitance_axis, float)
        if len(levels) < 1 or numpy.any(numpy.diff(levels) <= 0):
            raise HoldError("the capacitance levels must rise")
        for name in ("capacitances", "couplings", "gate_capacitances"):
            values = numpy.asarray(getattr(self, name), float)
            if values.shape != levels.shape or not numpy.all(numpy.isfinite(values)):
                raise HoldError(f"{name} needs one figure per capacitance level")
        if not (numpy.all(numpy.asarray(self.capacitances) > 0) and numpy.all(numpy.asarray(self.gate_capacitances) > 0)):
            raise HoldError("a capacitance is not positive")

    # Static figures
    def current(self, vrect, hold):
        """Chain current into the node with the replica's gate settled, bilinear, clamped at the axes."""
        return self._bilinear(vrect, self.hold_axis, self.currents, hold)

    def replica(self, vrect, gate):
        """The replica's own drain current at a gate level, from the sweep: the chain current plus what
        the upper resistor took from the node at that point."""
        vrect_axis = numpy.asarray(self.vrect_axis, float)
        hold_axis = numpy.asarray(self.hold_axis, float)
        currents = numpy.asarray(self.currents, float)
        gates = numpy.asarray(self.gates, float)
        rows = currents + (hold_axis[None, :] - gates) / self.upper
        vrect = min(max(float(vrect), vrect_axis[0]), vrect_axis[-1])
        row = min(max(int(numpy.searchsorted(vrect_axis, vrect, side="right")) - 1, 0), len(vrect_axis) - 2)
        fraction = (vrect - vrect_axis[row]) / (vrect_axis[row + 1] - vrect_axis[row])
        low = numpy.interp(gate, gates[row], rows[row])
        high = numpy.interp(gate, gates[row + 1], rows[row + 1])
        return float(low + fraction * (high - low))

    def _bilinear(self, vrect, axis, grid, level):
        vrect_axis = numpy.asarray(self.vrect_axis, float)
        axis = numpy.asarray(axis, float)
        grid = numpy.asarray(grid, float)
        vrect = min(max(float(vrect), vrect_axis[0]), vrect_axis[-1])
        row = min(max(int(numpy.searchsorted(vrect_axis, vrect, side="right")) - 1, 0), len(vrect_axis) - 2)
        fraction = (vrect - vrect_axis[row]) / (vrect_axis[row + 1] - vrect_axis[row])
        low = numpy.interp(level, axis, grid[row])
        high = numpy.interp(level, axis, grid[row + 1])
        return float(low + fraction * (high - low))

    def settled(self, vrect):
        """Level at which the chain's current is zero, vss where it charges the node at every level."""
        vrect_axis = numpy.asarray(self.vrect_axis, float)
        levels = [self._zero(row) for row in range(len(vrect_axis))]
        return float(numpy.interp(vrect, vrect_axis, levels))

    def _zero(self, row):
        hold_axis = numpy.asarray(self.hold_axis, float)
        currents = numpy.asarray(self.currents, float)[row]
        below = numpy.nonzero(currents <= 0)[0]
        if len(below) == 0:
            return float(hold_axis[-1])
        index = below[0]
        if index == 0:
            return float(hold_axis[0])
        return float(numpy.interp(0.0, [currents[index], currents[index - 1]], [hold_axis[index], hold_axis[index - 1]]))

    def capacitance(self, vrect):
        return float(numpy.interp(vrect, self.capacitance_axis, self.capacitances))

    def coupling(self, vrect):
        return float(numpy.interp(vrect, self.capacitance_axis, self.couplings))

    def gate_capacitance(self, vrect):
        return float(numpy.interp(vrect, self.capacitance_axis, self.gate_capacitances))

    # Dynamics
    def start(self):
        """Node and replica gate at rest."""
        return 0.0, 0.0

    def step(self, state, vrect, vrect_rate, dt):
        """Node and replica gate after dt, by explicit Euler:
        C dh/dt = Ireplica(VRECT, g) - (h - g)/Rupper + Cc dVRECT/dt and Cg dg/dt = (h - g)/Rupper - g/Rlower."""
        hold, gate = state
        divider = (hold - gate) / self.upper
        hold_rate = ((self.replica(vrect, gate) - divider) + self.coupling(vrect) * vrect_rate) / self.capacitance(vrect)
        gate_rate = (divider - gate / self.lower) / self.gate_capacitance(vrect)
        return max(hold + hold_rate * dt, 0.0), max(gate + gate_rate * dt, 0.0)

    def follow(self, times, vrects, dt=1e-9):
        """The node from rest along a VRECT waveform, sampled at `times`."""
        times = numpy.asarray(times, float)
        vrects = numpy.asarray(vrects, float)
        grid = numpy.arange(times[0], times[-1] + dt / 2, dt)
        levels = numpy.interp(grid, times, vrects)
        state = self.start()
        trace = [state[0]]
        for index in range(1, len(grid)):
            rate = (levels[index] - levels[index - 1]) / dt
            state = self.step(state, levels[index], rate, dt)
            trace.append(state[0])
        return numpy.interp(times, grid, trace)


def sweep_deck(header, netlist, vrect_axis=VRECT_AXIS):
    """One active diode, disabled as before the hand-over, VRECT held and its hold node swept at each
    VRECT level. The rectifier's passive gate draws no DC current, so it is left out of this run."""
    top = max(vrect_axis)
    body = f"""
xad1 vrect vrect gsmall glarge hold 0 0 ibias 0 active_diode
vsupply vrect 0 1
vforce hold 0 0

.control
set num_threads=1
set wr_singlescale
set appendwrite
"""
    for level in vrect_axis:
        body += f"""alter vsupply dc = {level:g}
dc vforce 0 {top:g} {HOLD_STEP:g}
wrdata sweep.dat v(vrect) i(vforce) v(xad1.taph)
"""
    body += ".endc\n"
    return spice.deck("Passive gate hold, DC sweep", header, netlist, body)


def capacitance_deck(header, netlist, settled, levels=CAPACITANCE_LEVELS):
    """The rectifier and both active diodes, disabled as before the hand-over, VRECT held, the rf nodes
    at their cycle mean of VRECT/2 and the first hold node forced just above its settled level: the
    node's capacitance to vss and its coupling to VRECT."""
    omega = 2 * math.pi * FREQUENCY
    body = f"""
{DISABLED_RECTIFIER}
vsupply vrect 0 1 ac 0
erf1 rf1 0 vrect 0 0.5
erf2 rf2 0 vrect 0 0.5
vforce hold1 0 0 ac 0

.control
set num_threads=1
"""
    for index, (level, hold) in enumerate(zip(levels, settled)):
        body += f"""
alter vsupply dc = {level:g}
alter vforce dc = {hold + ABOVE_SETTLED:.4f}
alter vforce ac = 1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let capacitance = imag(i(vforce)) / {-omega:.6e}
echo "capacitance_{index} = $&capacitance"
let gate_imag = imag(1 / v(xad1.taph))
echo "gate_imag_{index} = $&gate_imag"
alter vforce ac = 0
alter vsupply ac = 1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let coupling = imag(i(vforce)) / {omega:.6e}
echo "coupling_{index} = $&coupling"
alter vsupply ac = 0
"""
    body += ".endc\n"
    return spice.deck("Passive gate hold, capacitance", header, netlist, body)


def swing_deck(header, netlist):
    """The capacitance run's circuit on a VRECT ramp from rest, the rf nodes swinging as a lossless full-wave
    input of amplitude VRECT."""
    body = f"""
{DISABLED_RECTIFIER}
vsupply vrect 0 pwl(0 0 {SWING_START:.3e} 0 {SWING_START + SWING_RISE:.3e} {SWING_TOP:g})
brf1 rf1 0 v = max(0, v(vrect) * sin({2 * math.pi * CARRIER_HZ:.10e} * time))
brf2 rf2 0 v = max(0, -v(vrect) * sin({2 * math.pi * CARRIER_HZ:.10e} * time))
.option sparse

.control
set num_threads=1
set wr_singlescale
save v(vrect) v(hold1)
tran 0.5n {SWING_STOP:.3e} 0 0.5n
linearize v(vrect) v(hold1)
wrdata swing.dat v(vrect) v(hold1)
.endc
"""
    return spice.deck("Passive gate hold, swinging rf nodes", header, netlist, body)


def fit_scale(chain, path, scales=SCALES, window=FIT_WINDOW):
    """The capacitance scale at which the chain follows the swing run closest over the window."""
    path = Path(path)
    if not path.is_file():
        raise HoldError(f"{path}: no swing file")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise HoldError(f"{path}: unreadable ({error})") from None
    if data.shape[1] != 3 or data[-1, 0] < window[1]:
        raise HoldError(f"{path}: expected 3 columns up to {window[1]:g} s")
    time, vrect, node = data.T
    inside = (time >= window[0]) & (time <= window[1])
    errors = []
    for scale in scales:
        trial = HoldChain(**{**asdict(chain), "capacitances": [value * scale for value in chain.capacitances]})
        errors.append(float(numpy.sqrt(numpy.mean((trial.follow(time, vrect)[inside] - node[inside]) ** 2))))
    return float(scales[int(numpy.argmin(errors))])


def read_sweep(path, vrect_axis):
    """The node's current grid from the appended DC sweeps, VRECT outer and the node inner."""
    path = Path(path)
    if not path.is_file():
        raise HoldError(f"{path}: no sweep file")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise HoldError(f"{path}: unreadable ({error})") from None
    if data.shape[1] != 4:
        raise HoldError(f"{path}: expected 4 columns")
    hold_axis = numpy.unique(data[:, 0])
    if len(data) != len(hold_axis) * len(vrect_axis):
        raise HoldError(f"{path}: {len(data)} rows, not {len(vrect_axis)} sweeps of {len(hold_axis)} points")
    currents = data[:, 2].reshape(len(vrect_axis), len(hold_axis))
    gates = data[:, 3].reshape(len(vrect_axis), len(hold_axis))
    return hold_axis, currents, gates


def measure(folder, header, netlist, corner, vrect_axis=VRECT_AXIS):
    """Three block runs at the corner: the chain's current grid, its capacitances and coupling, and the
    swing run that scales the capacitances."""
    folder = Path(folder)
    print(f"hold: DC sweeps at {len(vrect_axis)} VRECT levels", flush=True)

    # Clear an earlier sweep, because the run appends to its file
    (folder / "sweep" / "sweep.dat").unlink(missing_ok=True)
    spice.run_decks(folder, {"sweep": sweep_deck(header, netlist, vrect_axis)}, parallel=1)
    hold_axis, currents, gates = read_sweep(folder / "sweep" / "sweep.dat", vrect_axis)

    # Take the divider where the replica is nearly off: the node at VRECT on the highest level. Above
    # VRECT the replica's drain junction conducts.
    column = int(numpy.argmin(numpy.abs(hold_axis - vrect_axis[-1])))
    node, top_gate, top_current = hold_axis[column], gates[-1, column], currents[-1, column]
    if not (top_current < 0 < top_gate < node):
        raise HoldError("the sweep shows no divider current with the replica off")
    lower = -top_gate / top_current
    upper = lower * (node - top_gate) / top_gate

    levels = list(CAPACITANCE_LEVELS)
    chain = HoldChain(corner, list(vrect_axis), [float(value) for value in hold_axis], currents.tolist(),
                      gates.tolist(), float(upper), float(lower), levels, [1.0] * len(levels), [0.0] * len(levels),
                      [1.0] * len(levels))

    # Read the capacitances where the replica is off
    settled = [chain.settled(level) for level in levels]
    found = spice.run_decks(folder, {"capacitance": capacitance_deck(header, netlist, settled, levels)},
                            parallel=1)["capacitance"]
    count = len(levels)
    chain.capacitances = spice.require(found, [f"capacitance_{index}" for index in range(count)], "capacitance")
    chain.couplings = spice.require(found, [f"coupling_{index}" for index in range(count)], "capacitance")

    # The gate's transfer from the node is (1/Rupper) / (1/Rupper + 1/Rlower + j w Cg)
    omega = 2 * math.pi * FREQUENCY
    imaginary = spice.require(found, [f"gate_imag_{index}" for index in range(count)], "capacitance")
    chain.gate_capacitances = [value / (omega * upper) for value in imaginary]
    chain.check()

    # Scale the capacitances to the run with swinging rf nodes
    spice.run_decks(folder, {"swing": swing_deck(header, netlist)}, parallel=1)
    chain.swing_scale = fit_scale(chain, folder / "swing" / "swing.dat")
    chain.capacitances = [value * chain.swing_scale for value in chain.capacitances]
    print(f"hold: capacitances scaled by {chain.swing_scale:g} to the swing run", flush=True)
    chain.check()
    return chain
