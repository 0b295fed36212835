from dataclasses import dataclass

PREFIX = "wolt_"


@dataclass(frozen=True)
class Cell:
    short: str  # name without the prefix, as the user types it
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    function: dict  # output pin -> Liberty function
    kit: str  # kit cell of the same function, for area and delay comparisons
    sequential: bool = False

    @property
    def name(self) -> str:
        return PREFIX + self.short

    @property
    def ports(self) -> tuple[str, ...]:
        return self.outputs + self.inputs + ("VDD", "VSS")


# PLAN OF THE LIBRARY
CELLS = {
    cell.short: cell
    for cell in (
        Cell("inv_1", ("A",), ("Y",), {"Y": "!A"}, "sg13g2_inv_1"),
        Cell("nand2_1", ("A", "B"), ("Y",), {"Y": "!(A&B)"}, "sg13g2_nand2_1"),
        Cell("nor2_1", ("A", "B"), ("Y",), {"Y": "!(A|B)"}, "sg13g2_nor2_1"),
        Cell("aoi21_1", ("A1", "A2", "B1"), ("Y",), {"Y": "!((A1&A2)|B1)"}, "sg13g2_a21oi_1"),
        Cell("dfrbp_1", ("CLK", "D", "RESET_B"), ("Q", "Q_N"), {"Q": "IQ", "Q_N": "IQN"}, "sg13g2_dfrbp_1", True),
        Cell("inv_4", ("A",), ("Y",), {"Y": "!A"}, "sg13g2_inv_4"),
        Cell("buf_2", ("A",), ("X",), {"X": "A"}, "sg13g2_buf_2"),
        Cell("oai21_1", ("A1", "A2", "B1"), ("Y",), {"Y": "!((A1|A2)&B1)"}, "sg13g2_o21ai_1"),
        Cell("mux2_1", ("A0", "A1", "S"), ("X",), {"X": "(A0&!S)|(A1&S)"}, "sg13g2_mux2_1"),
        Cell("tiehi", (), ("L_HI",), {"L_HI": "1"}, "sg13g2_tiehi"),
        Cell("tielo", (), ("L_LO",), {"L_LO": "0"}, "sg13g2_tielo"),
    )
}

# Cells whose schematic and layout exist so far, in build order.
BUILT = ("inv_1", "nand2_1", "nor2_1", "aoi21_1", "buf_2", "tiehi", "tielo", "dfrbp_1")


class CellError(Exception):
    pass


def lookup(names, built_only: bool = True) -> list[Cell]:
    """Cells by their short or full names; every cell built so far when none are given."""
    pool = BUILT if built_only else tuple(CELLS)
    if not names:
        return [CELLS[short] for short in pool]
    cells = []
    for name in names:
        short = name[len(PREFIX):] if name.startswith(PREFIX) else name
        if short not in CELLS:
            raise CellError(f"unknown cell {name!r}; the library has {', '.join(CELLS)}")
        if short not in pool:
            raise CellError(f"{PREFIX}{short} is not built yet; built cells are {', '.join(pool)}")
        cells.append(CELLS[short])
    return cells
