"""gm/ID and switch tables of sg13_hv_nmos and sg13_hv_pmos"""

import argparse
from pathlib import Path

import numpy

from sizing import spice

DEVICES = {"nmos": ("sg13_hv_nmos", 0.6), "pmos": ("sg13_hv_pmos", 0.5)}
LENGTHS_UM = {"nmos": [0.6, 1.0, 2.0, 4.0], "pmos": [0.5, 1.0, 2.0, 4.0]}
WIDTH_UM = 10.0
VDS = 1.2
GMID_POINTS = [4, 6, 8, 10, 12, 14, 16, 18, 20]
FINGER_WIDTHS_UM = [1, 2, 3, 5, 7.5, 10]
SWITCH_WIDTH_UM = 120.0
SWITCH_VGS = 2.4
SWITCH_VDS = 0.05
OPS = ["ids", "gm", "gds", "cgg"]


def diffusion(width_um, fingers):
    """AS, AD, PS, PD in um and um^2 of a multifinger device (0.34 um ends, 0.38 um shared)."""
    finger = width_um / fingers
    outer, inner = 0.34, 0.38
    if fingers % 2:
        area = finger * (outer + (fingers - 1) / 2 * inner)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + outer + (fingers - 1) / 2 * inner)
        return area, area, perimeter, perimeter
    source_area = finger * (2 * outer + max(0, (fingers - 2) / 2) * inner)
    drain_area = finger * inner / 2 * fingers
    source_perimeter = 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * outer + max(fingers - 2, 0) / 2 * inner)
    drain_perimeter = (finger + inner) * fingers
    return source_area, drain_area, source_perimeter, drain_perimeter


def instance(kind, length_um, width_um, fingers, drain, gate):
    model, _ = DEVICES[kind]
    area_s, area_d, perim_s, perim_d = diffusion(width_um, fingers)
    return (f"xm {drain} {gate} 0 0 {model} w={width_um}u l={length_um}u ng={fingers} "
            f"as={area_s:.4g}p ad={area_d:.4g}p ps={perim_s:.4g}u pd={perim_d:.4g}u")


def probe(kind, names):
    model, _ = DEVICES[kind]
    return " ".join(f"@n.xm.n{model}[{name}]" for name in names)


def sweep_deck(kind, corner, length_um):
    sign = 1 if kind == "nmos" else -1
    return "\n".join([
        f"gm/ID sweep {kind} {corner} L={length_um}u",
        spice.header(corner),
        f"vd d 0 {sign * VDS}",
        "vg g 0 0",
        instance(kind, length_um, WIDTH_UM, 1, "d", "g"),
        ".control",
        "set num_threads=1",
        f"save {probe(kind, OPS)}",
        f"dc vg 0 {sign * 2.4} {sign * 0.01}",
        f"wrdata sweep.dat {probe(kind, OPS)}",
        ".endc",
        ".end",
        "",
    ])


def gmid_table(kind, corner, folder):
    """Rows of L, gm/ID, ID/W, gm/gds, fT and Cgg/W at fixed gm/ID points."""
    rows = []
    for length_um in LENGTHS_UM[kind]:
        run_folder = spice.run(sweep_deck(kind, corner, length_um), folder / f"{kind}_{corner}_{length_um}", "sweep")
        data = spice.read_columns(run_folder / "sweep.dat", OPS)
        rows.extend(interpolate(length_um, data))
    return rows


def interpolate(length_um, data):
    """Resample one sweep at the gm/ID points, in strong to weak inversion order."""
    current = numpy.abs(data["ids"])
    gm = numpy.abs(data["gm"])
    useful = current > 1e-12
    gm_id = gm[useful] / current[useful]
    order = numpy.argsort(gm_id)
    rows = []
    for point in GMID_POINTS:
        if not gm_id.min() <= point <= gm_id.max():
            continue
        def at(values):
            return float(numpy.interp(point, gm_id[order], values[useful][order]))
        id_w = at(current) / WIDTH_UM
        gm_gds = at(gm / numpy.maximum(numpy.abs(data["gds"]), 1e-15))
        cgg = at(numpy.abs(data["cgg"]))
        ft = at(gm) / (2 * numpy.pi * cgg)
        rows.append((length_um, point, id_w, gm_gds, ft, cgg / WIDTH_UM))
    return rows


def switch_deck(kind, corner, finger_um):
    sign = 1 if kind == "nmos" else -1
    _, length_um = DEVICES[kind]
    fingers = max(1, round(SWITCH_WIDTH_UM / finger_um))
    names = ["ids", "cgg", "rg", "cjd", "cjs"]
    return fingers, names, "\n".join([
        f"switch table {kind} {corner} finger {finger_um}u",
        spice.header(corner),
        f"vd d 0 {sign * SWITCH_VDS}",
        f"vg g 0 {sign * SWITCH_VGS}",
        instance(kind, length_um, fingers * finger_um, fingers, "d", "g"),
        ".control",
        "set num_threads=1",
        f"save {probe(kind, names)}",
        f"dc vd {sign * SWITCH_VDS} {sign * SWITCH_VDS} 1",
        f"wrdata switch.dat {probe(kind, names)}",
        ".endc",
        ".end",
        "",
    ])


def switch_table(kind, corner, folder):
    """Rows of finger width, fingers, Ron, Cgg, Rg and junction capacitance per 120 um of width."""
    rows = []
    for finger_um in FINGER_WIDTHS_UM:
        fingers, names, deck = switch_deck(kind, corner, finger_um)
        run_folder = spice.run(deck, folder / f"switch_{kind}_{corner}_{finger_um}", "switch")
        data = spice.read_columns(run_folder / "switch.dat", names)
        ron = SWITCH_VDS / abs(data["ids"][0])
        rows.append((finger_um, fingers, ron, abs(data["cgg"][0]), abs(data["rg"][0]),
                     abs(data["cjd"][0]) + abs(data["cjs"][0])))
    return rows


def write(path, columns, rows, note):
    with open(path, "w") as handle:
        handle.write(f"# {note}\n")
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sizing")
    args = parser.parse_args()
    out = Path(args.out)
    runs = out / "runs"
    out.mkdir(parents=True, exist_ok=True)
    for kind in DEVICES:
        for corner in spice.CORNERS:
            print(f"sweeping {kind} at {corner}")
            write(out / f"gmid_{kind}_{corner}.csv",
                  ["l_um", "gm_id", "id_w_a_per_um", "gm_gds", "ft_hz", "cgg_w_f_per_um"],
                  gmid_table(kind, corner, runs),
                  f"generated by sizing/mos_tables.py: {kind}, W {WIDTH_UM} um, |VDS| {VDS} V, corner {corner}")
            write(out / f"switch_{kind}_{corner}.csv",
                  ["finger_um", "fingers", "ron_ohm", "cgg_f", "rg_ohm", "cjunction_f"],
                  switch_table(kind, corner, runs),
                  f"generated by sizing/mos_tables.py: {kind}, {SWITCH_WIDTH_UM} um total, "
                  f"|VGS| {SWITCH_VGS} V, |VDS| {SWITCH_VDS} V, corner {corner}")


if __name__ == "__main__":
    main()
