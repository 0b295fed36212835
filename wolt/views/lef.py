import re
from pathlib import Path

import klayout.db as db

from .. import kit
from ..library import CELLS

POWER = {"VDD": "POWER", "VSS": "GROUND"}


class ViewError(Exception):
    pass


def _region(cell, layout, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name))))


def _labels(cell, layout):
    labels = {}
    for shape in cell.shapes(layout.layer(*kit.layer("Metal1.text"))).each():
        if shape.is_text():
            labels.setdefault(shape.text_string, []).append(shape.text.trans.disp)
    return labels


def _rects(region, dbu):
    rows = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if db.Polygon(box).area() != piece.area():
                raise ViewError(f"metal shape {polygon} is not rectilinear")
            rows.append(box.to_dtype(dbu))
    return sorted(rows, key=lambda box: (box.bottom, box.left))


def antenna_areas(cell, layout, points: dict[str, list]) -> dict[str, tuple[float, float]]:
    """{pin: (gate area, diffusion area)} in um2 of the net under each pin's label.

    The gate area is poly over Activ of the gates the net drives, and the diffusion area is the
    Activ of the source and drain regions it touches through contacts.
    """
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    extractor.threads = 1
    layers = {name: extractor.make_layer(layout.layer(*kit.layer(name)), name)
              for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")}
    diffusion = layers["Activ"] - layers["GatPoly"]
    extractor.register(diffusion, "diffusion")
    for region in list(layers.values()) + [diffusion]:
        extractor.connect(region)
    extractor.connect(layers["Metal1"], layers["Cont"])
    extractor.connect(layers["Cont"], layers["GatPoly"])
    extractor.connect(layers["Cont"], diffusion)
    extractor.connect(layers["Metal1"], layers["Via1"])
    extractor.connect(layers["Via1"], layers["Metal2"])
    extractor.extract_netlist()

    square = layout.dbu * layout.dbu
    areas = {}
    for pin, found in points.items():
        net = extractor.probe_net(layers["Metal1"], db.Point(found[0].x, found[0].y))
        if net is None:
            raise ViewError(f"{cell.name}: label {pin} is on no Metal1 net")
        poly = extractor.shapes_of_net(net, layers["GatPoly"], True)
        gate = (poly & layers["Activ"]).area() * square
        drain = extractor.shapes_of_net(net, diffusion, True).area() * square
        areas[pin] = (round(gate, 6), round(drain, 6))
    return areas


def abstract(gds: Path) -> str:
    """The LEF macro of one cell, read from its GDS."""
    gds = Path(gds)
    if not gds.is_file():
        raise ViewError(f"missing layout {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    name = gds.stem
    if not layout.has_cell(name):
        raise ViewError(f"{gds} has no top cell {name}")
    cell = layout.cell(name)
    short = name.removeprefix("wolt_")
    if short not in CELLS:
        raise ViewError(f"{name} is not a cell of the library")
    ports = CELLS[short]

    boundary = _region(cell, layout, "prBoundary.boundary").bbox().to_dtype(layout.dbu)
    if boundary.empty():
        raise ViewError(f"{name} has no prBoundary")
    metal = _region(cell, layout, "Metal1").merged()
    pins = _region(cell, layout, "Metal1.pin").merged()
    labels = _labels(cell, layout)

    lines = [
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {boundary.width():.3f} BY {boundary.height():.3f} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {kit.SITE} ;",
    ]
    signals = {pin: labels[pin] for pin in ports.inputs + ports.outputs if pin in labels}
    antenna = antenna_areas(cell, layout, signals)
    covered = db.Region()
    for pin in ports.outputs + ports.inputs + ("VDD", "VSS"):
        if pin not in labels:
            raise ViewError(f"{name} has no Metal1 label {pin}")
        marks = db.Region([db.Box(point, point).enlarged(1, 1) for point in labels[pin]])
        shapes = pins.interacting(marks)
        if shapes.is_empty():
            raise ViewError(f"{name}: label {pin} is on no Metal1 pin shape")
        net = metal.interacting(shapes)
        covered += net
        lines.append(f"  PIN {pin}")
        if pin in POWER:
            lines += ["    DIRECTION INOUT ;", f"    USE {POWER[pin]} ;", "    SHAPE ABUTMENT ;"]
        else:
            direction = "OUTPUT" if pin in ports.outputs else "INPUT"
            lines += [f"    DIRECTION {direction} ;", "    USE SIGNAL ;"]
            # An input may reach diffusion only (the register's D enters a transmission gate), and an
            # output may drive a gate inside the cell, so each area is given wherever it is present.
            gate, drain = antenna[pin]
            if pin in ports.outputs or drain > 0:
                lines.append(f"    ANTENNADIFFAREA {drain:.4f} LAYER Metal1 ;")
            if pin in ports.inputs or gate > 0:
                lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate:.4f} LAYER Metal1 ;"]
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"
                  for box in _rects(net, layout.dbu)]
        lines += ["    END", f"  END {pin}"]

    rest = metal - covered
    upper = _region(cell, layout, "Metal2").merged()
    if not rest.is_empty() or not upper.is_empty():
        lines.append("  OBS")
        for metal_name, region in (("Metal1", rest), ("Metal2", upper)):
            if region.is_empty():
                continue
            lines.append(f"    LAYER {metal_name} ;")
            lines += [f"      RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"
                      for box in _rects(region, layout.dbu)]
        lines.append("  END")
    lines += [f"END {name}", ""]
    return "\n".join(lines)


def missing_antenna(text: str, short: str) -> list[str]:
    """Signal pins of a written macro that reach no gate or diffusion.

    An output needs drain area. An input needs gate area, or drain area where it enters a
    transmission gate.
    """
    ports = CELLS[short]
    missing = []
    for pin in ports.inputs + ports.outputs:
        block = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}\n", text, re.M | re.S)
        areas = {key: float(value) for key, value in
                 re.findall(r"(ANTENNAGATEAREA|ANTENNADIFFAREA) ([0-9.]+)", block.group(1) if block else "")}
        if pin in ports.outputs and not areas.get("ANTENNADIFFAREA", 0) > 0:
            missing.append(f"output {pin}")
        if pin in ports.inputs and (
                "ANTENNAGATEAREA" not in areas or not max(areas.values()) > 0):
            missing.append(f"input {pin}")
    return missing


def write(short: str, gds_folder: Path, folder: Path) -> Path:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"wolt_{short}"
    text = "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n" + abstract(Path(gds_folder) / f"{name}.gds")
    # Every input of a library cell reaches a gate or a transmission gate's diffusion, and every
    # output a drain, so a pin with neither area is a broken layout.
    missing = missing_antenna(text, short)
    if missing:
        raise ViewError(f"{name}: no gate or drain area under {', '.join(missing)}")
    path = folder / f"{name}.lef"
    path.write_text(text + "END LIBRARY\n")
    return path
