"""Capacitance of the IP at VRECT from a block run"""

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy

from model import spice

LEVELS = (0.4, 0.8, 1.2, 1.8, 2.4)
FREQUENCY = 1e6


class SupplyError(Exception):
    pass


@dataclass
class Supply:
    """What the IP's own nodes add to the storage at VRECT, at one corner.

    The segmented high side's wells, the large segments' gates and the drivers all hang on VRECT, so
    the storage fills more slowly than its 200 pF alone would give. The figure is read with the rf
    nodes at their cycle mean of VRECT/2, so capacitance to the rf nodes counts at half its value.
    """
    corner: str
    levels: list
    capacitances: list

    def check(self):
        levels = numpy.asarray(self.levels, float)
        values = numpy.asarray(self.capacitances, float)
        if len(levels) < 2 or numpy.any(numpy.diff(levels) <= 0):
            raise SupplyError("the VRECT levels must rise")
        if values.shape != levels.shape or not numpy.all(numpy.isfinite(values)) or numpy.any(values < 0):
            raise SupplyError("every VRECT level needs a capacitance that is not negative")

    def capacitance(self, vrect):
        return float(numpy.interp(vrect, self.levels, self.capacitances))

    def to_json(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise SupplyError(f"{path}: no supply file")
        try:
            supply = cls(**json.loads(path.read_text()))
        except (ValueError, TypeError) as error:
            raise SupplyError(f"{path}: garbled ({error})") from None
        supply.check()
        return supply


def deck(header, netlist, project, levels=LEVELS):
    """The whole IP with VRECT held, RANGE at vss and the rf nodes at VRECT/2: the small-signal
    capacitance at VRECT."""
    omega = 2 * math.pi * FREQUENCY
    body = f"""
.include {project}
xdut rf1 rf2 vrect vout pgood 0 vref 0 patch_rectifier
vsupply vrect 0 1 ac 1
erf1 rf1 0 vrect 0 0.5
erf2 rf2 0 vrect 0 0.5
vref_source vref_in 0 {{vref}}
rref vref_in vref 10k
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
    return spice.deck("Capacitance of the IP at VRECT", header, netlist, body + ".endc\n")


def measure(folder, header, netlist, corner, levels=LEVELS):
    print(f"supply: capacitance at {len(levels)} VRECT levels", flush=True)
    project = spice.ROOT / "circuit" / "patch_rectifier.sp"
    found = spice.run_decks(Path(folder), {"capacitance": deck(header, netlist, project, levels)}, parallel=1)
    values = spice.require(found["capacitance"], [f"capacitance_{index}" for index in range(len(levels))], "capacitance")
    supply = Supply(corner, list(levels), [max(value, 0.0) for value in values])
    supply.check()
    return supply
