from pathlib import Path

import klayout.db as db

from ..layout import cells
from .. import sizing
from ..library import PREFIX
from ..template import GROUP_CELLS, GROUP_ROLES, Template, factor, group, length


class GdsError(Exception):
    pass


def write(short: str, template: Template, folder: Path) -> Path:
    """Write folder/wolt_SHORT.gds with the cell as one flat, static top cell."""
    library = cells.library()
    name = PREFIX + short
    if library.layout().pcell_declaration(name) is None:
        known = ", ".join(sorted(cells.RECIPES))
        raise GdsError(f"{cells.NAME} has no cell {name}; it draws {known}")

    # KLayout reports a failing PCell only on its console and leaves the cell empty, so the recipe runs once
    # on its own first to raise its error here.
    trial = db.Layout()
    trial.dbu = library.layout().dbu
    cells.RECIPES[short](trial, trial.create_cell(name), template)

    layout = db.Layout()
    layout.dbu = library.layout().dbu
    parameters = {"s": template.s, "wn_um": template.wn_um, "ln_um": template.ln_um}
    parameters.update({name: factor(template, name, sizing.source(short)) for name in sizing.stack_names(short)})
    parameters.update({name: length(template, kind, sizing.source(short), True)
                       for name, kind in cells.stack_lengths(short).items()})
    if short in GROUP_CELLS:
        for role in GROUP_ROLES:
            entry = group(template, short, role)
            parameters.update({f"{role}_factor": entry["factor"], f"{role}_length_um": entry["length_um"]})
    proxy = layout.create_cell(name, cells.NAME, parameters)
    static = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
    layout.delete_cell(proxy.cell_index())
    layout.cleanup()
    static.flatten(True)
    static.name = name
    if static.bbox().empty():
        raise GdsError(f"{cells.NAME} drew nothing for {name}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path
