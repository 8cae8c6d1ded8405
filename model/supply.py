"""Capacitance of the IP at VRECT from a block run"""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from model import hold, spice

LEVELS = (0.4, 0.8, 1.2, 1.8, 2.4)
FREQUENCY = 1e6

# Start-up ramp of the other blocks
# VRECT rises from rest to the 1.6 V range's minimum peak input in 0.25 us, about as fast as the storage
# first fills. The current is read as a capacitance at these levels.
RAMP_TOP = 2.2
RAMP_TIME = 250e-9
RAMP_START = 10e-9
RAMP_LEVELS = tuple(round(0.1 * step, 1) for step in range(1, 22))


class SupplyError(Exception):
    pass


@dataclass
class Supply(spice.JsonRecord):
    """What the IP's own nodes add to the storage at VRECT, at one corner.

    The segmented high side's wells, the large segments' gates and the drivers all hang on VRECT, so
    the storage fills more slowly than its 200 pF alone would give. capacitances is the rectifier
    and its active diodes, read small-signal with the rf nodes at their cycle mean of VRECT/2, so
    capacitance to the rf nodes counts at half its value. ramp_capacitances is the current that the
    other blocks draw on a start-up ramp over the ramp's rate: the limiter's shunt gate rides up on
    its coupling capacitors until the gate's hold switch has a supply, so the shunt conducts
    for a few tens of ns near 1 V and takes far more than its small-signal capacitance.
    """
    error = SupplyError
    kind = "supply"

    corner: str
    levels: list
    capacitances: list
    ramp_levels: list = field(default_factory=list)
    ramp_capacitances: list = field(default_factory=list)

    def check(self):
        levels = numpy.asarray(self.levels, float)
        values = numpy.asarray(self.capacitances, float)
        if len(levels) < 2 or numpy.any(numpy.diff(levels) <= 0):
            raise SupplyError("the VRECT levels must rise")
        if values.shape != levels.shape or not numpy.all(numpy.isfinite(values)) or numpy.any(values < 0):
            raise SupplyError("every VRECT level needs a capacitance that is not negative")
        ramp_levels = numpy.asarray(self.ramp_levels, float)
        ramp_values = numpy.asarray(self.ramp_capacitances, float)
        if len(ramp_levels) == 1 or numpy.any(numpy.diff(ramp_levels) <= 0):
            raise SupplyError("the ramp levels must rise")
        if ramp_values.shape != ramp_levels.shape or not numpy.all(numpy.isfinite(ramp_values)):
            raise SupplyError("every ramp level needs a finite capacitance")

    def capacitance(self, vrect):
        own = float(numpy.interp(vrect, self.levels, self.capacitances))
        if len(self.ramp_levels):
            own += float(numpy.interp(vrect, self.ramp_levels, self.ramp_capacitances))
        return own


def deck(header, netlist, levels=LEVELS):
    """The rectifier and its active diodes with VRECT held, disabled as before the hand-over, and the rf
    nodes at VRECT/2: the small-signal capacitance at VRECT."""
    omega = 2 * math.pi * FREQUENCY
    body = f"""
{hold.DISABLED_RECTIFIER}
xwire_vrect vrect 0 cparasitic c=250f
vsupply vrect 0 1 ac 1
erf1 rf1 0 vrect 0 0.5
erf2 rf2 0 vrect 0 0.5
* The table runs' solver and Newton limit, for the same operating points
.option sparse itl1=1000

.control
set num_threads=1
"""
    for index, level in enumerate(levels):
        body += f"""alter vsupply dc = {level:g}
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let capacitance = imag(i(vsupply)) / {-omega:.6e}
echo "capacitance_{index} = $&capacitance"
"""
    return spice.deck("Capacitance of the rectifier at VRECT", header, netlist, body + ".endc\n")


def ramp_deck(header, netlist):
    """The top level's other blocks, the RANGE strap at vss, with VRECT ramped from rest."""
    stop = RAMP_START + RAMP_TIME
    body = f"""
xearly vrect vref pgood clamp ib_ad1 ib_ad2 enable 0 early_bias
xbias vrect ib_lim ib_pg 0 bias
xlim vrect vrect vref ib_lim clamp 0 limiter
xpg vrect vref 0 ib_pg pgood 0 pgood
xsw vrect pgood vout 0 load_switch
xwire_vout vout 0 cparasitic c=80f
xwire_pgood pgood 0 cparasitic c=40f
xwire_vref vref 0 cparasitic c=25f
xwire_ad1 ib_ad1 0 cparasitic c=30f
xwire_ad2 ib_ad2 0 cparasitic c=30f
xwire_enable enable 0 cparasitic c=30f
xwire_clamp clamp 0 cparasitic c=40f
xwire_lim ib_lim 0 cparasitic c=20f
xwire_pg ib_pg 0 cparasitic c=20f
vsupply vrect 0 pwl(0 0 {RAMP_START:.3e} 0 {stop:.3e} {RAMP_TOP:g})
vref_source vref_in 0 {{vref}}
rref vref_in vref 10k
.option sparse

.control
set num_threads=1
set wr_singlescale
save v(vrect) i(vsupply)
tran 0.5n {stop:.3e} 0 0.5n
linearize v(vrect) i(vsupply)
wrdata ramp.dat v(vrect) i(vsupply)
.endc
"""
    return spice.deck("Other blocks on a start-up ramp", header, netlist, body)


def read_ramp(path, levels=RAMP_LEVELS):
    """Current drawn on the ramp over its rate, at the given VRECT levels."""
    path = Path(path)
    if not path.is_file():
        raise SupplyError(f"{path}: no ramp file")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SupplyError(f"{path}: unreadable ({error})") from None
    if data.shape[1] != 3 or len(data) < 2:
        raise SupplyError(f"{path}: expected 3 columns and some rows")
    time, vrect, current = data[:, 0], data[:, 1], -data[:, 2]
    rising = (time > RAMP_START + 2e-9) & (time < RAMP_START + RAMP_TIME - 2e-9)
    if rising.sum() < 2 or vrect[rising][-1] < levels[-1]:
        raise SupplyError(f"{path}: the ramp does not reach {levels[-1]} V")
    rate = RAMP_TOP / RAMP_TIME
    return [float(value) for value in numpy.interp(levels, vrect[rising], current[rising] / rate)]


def measure(folder, header, netlist, corner, levels=LEVELS):
    print(f"supply: capacitance at {len(levels)} VRECT levels and a start-up ramp", flush=True)
    folder = Path(folder)
    decks = {"capacitance": deck(header, netlist, levels), "ramp": ramp_deck(header, netlist)}
    found = spice.run_decks(folder, decks, parallel=1)
    values = spice.require(found["capacitance"], [f"capacitance_{index}" for index in range(len(levels))], "capacitance")
    ramp = read_ramp(folder / "ramp" / "ramp.dat")
    supply = Supply(corner, list(levels), [max(value, 0.0) for value in values], list(RAMP_LEVELS), ramp)
    supply.check()
    return supply
