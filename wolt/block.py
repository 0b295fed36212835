import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import benches, kit, spice
from .library import BUILT, CELLS, PREFIX

TOP = "counter_mux_top"
RTL = (Path("rtl/counter_mux.v"), Path("rtl/counter_mux_top.v"))
OUT = Path("build/block")
KIT_OUT = Path("build/block-kit")
PLATFORM = Path("build/platform")
STEPS = ("synth", "floorplan", "place", "cts", "route", "finish")

# The kit's fill cells are the only kit cells the block may place. Its decap cells break rule M1.b.
FILL_CELLS = ("sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_fill_8")

# Core and die in um. The core starts on a multiple of the site width and of the row height, which
# is nine horizontal tracks, so that every cell's pin crossings land on the tracks and the floorplan
# does not move the rows. It is over 100 um wide so that the TopMetal1 straps of the power grid fit
# (a 34.56 um core stops the flow with PDN-0185).
CORE = (20.16, 22.68, 120.48, 124.74)
DIE = (0.0, 0.0, 140.64, 147.42)
PLACE_DENSITY = 0.65
PERIOD_FO4 = 25  # clock period in FO4 delays of the corner's template inverter
IO_SHARE = 0.2  # input and output delays, as a share of the period
# Toggles per clock period of every input and every other net but the clock, for the power
# figure. Activity propagated from the inputs alone leaves the counter's loop at zero.
ACTIVITY = 0.1
TYPICAL = "tt_1p20V_25C"
SLOW = "ss_1p20V_125C"
KIT_TYPICAL_LIB = "sg13g2_stdcell_typ_1p20V_25C.lib"
HEARTBEAT = 60  # s between progress lines of a running step


class BlockError(Exception):
    pass


# TOOLS
def flow_home() -> Path:
    value = os.environ.get("FLOW_HOME")
    if not value:
        raise BlockError("FLOW_HOME is not set; it must name OpenROAD-flow-scripts' flow folder")
    home = Path(value)
    if not (home / "Makefile").is_file():
        raise BlockError(f"FLOW_HOME={home} has no Makefile of OpenROAD-flow-scripts")
    if not (home / "platforms" / kit.KIT / "config.mk").is_file():
        raise BlockError(f"FLOW_HOME={home} has no {kit.KIT} platform")
    return home


def require_tools(names=("make", "yosys", "openroad", "sta", "klayout")) -> None:
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        raise BlockError(f"missing tool {', '.join(missing)} on PATH")


# VIEWS
@dataclass(frozen=True)
class Views:
    lef: Path = Path("lef")
    lib: Path = Path("lib")
    cdl: Path = Path("cdl")
    gds: Path = Path("build/gds")

    def of(self, cell: str) -> dict[str, Path]:
        return {"lef": self.lef / f"{cell}.lef", "cdl": self.cdl / f"{cell}.cdl", "gds": self.gds / f"{cell}.gds"}

    def liberty(self, corner: str) -> Path:
        return self.lib / f"wolt_{corner}.lib"


def _need(path: Path) -> Path:
    if not Path(path).is_file():
        raise BlockError(f"missing file {path}")
    return Path(path)


def macro(path: Path) -> str:
    """The MACRO block of one cell's LEF, with its antenna data checked."""
    text = _need(path).read_text()
    name = Path(path).stem
    short = name.removeprefix(PREFIX)
    if short not in CELLS:
        raise BlockError(f"{path} is not a view of a library cell")
    found = re.search(rf"^MACRO {re.escape(name)}\n.*?^END {re.escape(name)}\n", text, re.M | re.S)
    if not found:
        raise BlockError(f"{path}: no complete MACRO {name} ... END {name}")
    body = found.group(0)
    if f"SITE {kit.SITE} ;" not in body:
        raise BlockError(f"{path}: {name} names no SITE {kit.SITE}")
    cell = CELLS[short]
    for pin in cell.ports:
        block = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}\n", body, re.M | re.S)
        if not block:
            raise BlockError(f"{path}: {name} has no complete PIN {pin}")
        if pin in cell.inputs and not re.search(r"ANTENNAGATEAREA [0-9.]+", block.group(1)):
            raise BlockError(f"{path}: input {pin} of {name} has no ANTENNAGATEAREA")
        if pin in cell.outputs and not re.search(r"ANTENNADIFFAREA [0-9.]+", block.group(1)):
            raise BlockError(f"{path}: output {pin} of {name} has no ANTENNADIFFAREA")
    return body


def kit_parts(kit_lef: Path) -> str:
    """The kit's CoreSite definition and its fill cells, from the kit's cell LEF."""
    text = _need(kit_lef).read_text()
    site = re.search(rf"^SITE\s+{kit.SITE}\n.*?^END\s+{kit.SITE}\n", text, re.M | re.S)
    if not site:
        raise BlockError(f"{kit_lef} defines no SITE {kit.SITE}")
    parts = [site.group(0)]
    for name in FILL_CELLS:
        found = re.search(rf"^MACRO {name}\n.*?^END {name}\n", text, re.M | re.S)
        if not found:
            raise BlockError(f"{kit_lef} has no fill cell {name}")
        parts.append(found.group(0))
    return "\n".join(parts)


def fill_gds(kit_gds: Path, out: Path) -> Path:
    source = db.Layout()
    source.read(str(_need(kit_gds)))
    target = db.Layout()
    target.dbu = source.dbu
    for name in FILL_CELLS:
        if not source.has_cell(name):
            raise BlockError(f"{kit_gds} has no fill cell {name}")
        target.create_cell(name).copy_tree(source.cell(name))
    target.write(str(out))
    return out


def _cell_gds(path: Path, name: str, out: Path) -> None:
    layout = db.Layout()
    try:
        layout.read(str(_need(path)))
    except RuntimeError as error:
        raise BlockError(f"unreadable layout {path}: {error}") from None
    if not layout.has_cell(name):
        raise BlockError(f"{path} has no top cell {name}")
    shutil.copyfile(path, out)


def _subckt(path: Path, name: str) -> str:
    text = _need(path).read_text()
    found = re.search(rf"^\.SUBCKT {re.escape(name)}\b.*?^\.ENDS\b.*?$", text, re.M | re.S | re.I)
    if not found:
        raise BlockError(f"{path} has no .SUBCKT {name}")
    return found.group(0)


# PLATFORM
def track_script() -> str:
    lines = [f"make_tracks Metal{index} -x_offset 0.0 -x_pitch {kit.TRACK_X} -y_offset 0.0 -y_pitch {kit.TRACK_Y}"
             for index in range(1, 6)]
    lines += ["make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28",
              "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0"]
    return "\n".join(lines) + "\n"


def platform_config(libs: dict[str, str], gds: list[str]) -> str:
    """config.mk of the platform copy; libs maps the flow's typical and slow corners to Liberty files."""
    typical, slow = libs["typical"], libs["slow"]
    return f"""\
export PROCESS = {kit.KIT}

# VIEWS
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/wolt_stdcell.lef
# The flow runs at 1.2 V, so its typical corner is WOLT's tt_1p20V_25C and its slow corner
# ss_1p20V_125C, which is the slowest at that supply because hot is slow above threshold.
# WOLT has no fast corner. The near-threshold corners time the routed block afterwards.
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/{typical}
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/{slow}
export LIB_FILES = $(TYP_LIB_FILES)
export GDS_FILES = {' '.join(f'$(PLATFORM_DIR)/gds/{name}' for name in gds)}
export CDL_FILE = $(PLATFORM_DIR)/cdl/wolt_stdcell.cdl

# CELLS
# No kit cell but the fill cells is in the copy, so nothing needs to be kept from synthesis.
export DONT_USE_CELLS =
export FILL_CELLS = {' '.join(FILL_CELLS)}
export TIEHI_CELL_AND_PORT = wolt_tiehi L_HI
export TIELO_CELL_AND_PORT = wolt_tielo L_LO
export MIN_BUF_CELL_AND_PORTS = wolt_buf_2 A X
export ABC_DRIVER_CELL = wolt_buf_2
export ABC_LOAD_IN_FF = 6.0
export CTS_BUF_LIST = wolt_buf_2
# WOLT's Liberty has no cell footprints.
export MATCH_CELL_FOOTPRINT = 0

# FLOORPLAN
export PLACE_SITE = {kit.SITE}
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PLACE_DENSITY ?= {PLACE_DENSITY}

# ROUTE
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

# FINISH
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export FILL_CONFIG = $(PLATFORM_DIR)/fill.json
export KLAYOUT_DRC_FILE = $(PLATFORM_DIR)/drc/sg13g2_minimal.lydrc
export PWR_NETS_VOLTAGES = VDD 1.2
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1
"""


def write_platform(out: Path = PLATFORM, views: Views = Views(), cells=BUILT, flow: Path | None = None) -> Path:
    """A copy of the flow's ihp-sg13g2 platform with WOLT's views in place of the kit's cells."""
    stock = (flow or flow_home()) / "platforms" / kit.KIT
    names = [PREFIX + short for short in cells]
    for needed in ("tiehi", "tielo", "buf_2"):
        if needed not in cells:
            raise BlockError(f"the platform needs {PREFIX}{needed}, which is not among the cells")
    corners = [corner.name for corner in kit.corners()]
    for corner in corners:
        _need(views.liberty(corner))
    macros = [macro(views.of(name)["lef"]) for name in names]
    subckts = [_subckt(views.of(name)["cdl"], name) for name in names]
    for name in names:
        _need(views.of(name)["gds"])

    out = Path(out)
    if out.exists():
        shutil.rmtree(out)
    for folder in ("lef", "lib", "gds", "cdl", "drc"):
        (out / folder).mkdir(parents=True)

    for name in ("pdn.tcl", "tapcell.tcl", "fastroute.tcl", "setRC.tcl", "rcx_patterns.rules", "fill.json",
                 "sg13g2.lyt", "sg13g2.lyp", "sg13g2.map", "lef/sg13g2_tech.lef", "drc/sg13g2_minimal.lydrc"):
        shutil.copyfile(_need(stock / name), out / name)
    (out / "make_tracks.tcl").write_text(track_script())

    header = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
    (out / "lef" / "wolt_stdcell.lef").write_text(
        header + kit_parts(stock / "lef" / "sg13g2_stdcell.lef") + "\n" + "\n".join(macros) + "\nEND LIBRARY\n")
    for corner in corners:
        shutil.copyfile(views.liberty(corner), out / "lib" / views.liberty(corner).name)
    gds = []
    for name in names:
        _cell_gds(views.of(name)["gds"], name, out / "gds" / f"{name}.gds")
        gds.append(f"{name}.gds")
    fill_gds(stock / "gds" / "sg13g2_stdcell.gds", out / "gds" / "sg13g2_fill.gds")
    gds.append("sg13g2_fill.gds")
    fills = "\n".join(f".SUBCKT {name} VDD VSS\n.ENDS" for name in FILL_CELLS)
    (out / "cdl" / "wolt_stdcell.cdl").write_text("\n\n".join(subckts) + "\n\n" + fills + "\n")
    libs = {"typical": views.liberty(TYPICAL).name, "slow": views.liberty(SLOW).name}
    (out / "config.mk").write_text(platform_config(libs, gds))
    return out


# DESIGN
def constraints(period_ns: float, transition_ns: float) -> str:
    return f"""\
set clk_period {period_ns:.4f}
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay [expr {{{IO_SHARE} * $clk_period}}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {{{IO_SHARE} * $clk_period}}] -clock clk [all_outputs]
set_input_transition {transition_ns:.4f} [all_inputs]
"""


def keep_script() -> str:
    # The wrapper's cells drive ports directly, so remove_buffers and the repair steps would take
    # them away. global_connect skips an instance once it is dont_touch, so their rails are
    # connected first.
    return """\
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells {drive_* tie_*}]
"""


def design_config(out: Path, platform: Path | None, verilog: list[Path], period_ns: float) -> str:
    out = Path(out).resolve()
    lines = [f"export DESIGN_NAME = {TOP}",
             f"export PLATFORM = {kit.KIT}"]
    if platform is not None:
        lines.append(f"export PLATFORM_DIR = {Path(platform).resolve()}")
    lines += [f"export WORK_HOME = {out / 'flow'}",
              f"export VERILOG_FILES = {' '.join(str(Path(path).resolve()) for path in verilog)}",
              f"export SDC_FILE = {out / 'constraint.sdc'}",
              f"export ABC_CLOCK_PERIOD_IN_PS = {period_ns * 1000:.0f}",
              f"export DIE_AREA = {' '.join(f'{value:.2f}' for value in DIE)}",
              f"export CORE_AREA = {' '.join(f'{value:.2f}' for value in CORE)}",
              f"export PLACE_DENSITY = {PLACE_DENSITY}",
              f"export PRE_FLOORPLAN_TCL = {out / 'keep.tcl'}",
              "export OR_SEED = 1"]
    return "\n".join(lines) + "\n"


def kit_wrapper(text: str) -> str:
    """The wrapper with the kit's cells of the same functions, whose pins have the same names."""
    def swap(match):
        if match.group(1) not in CELLS:
            raise BlockError(f"the wrapper names {match.group(0)}, which is not a library cell")
        return CELLS[match.group(1)].kit

    return re.sub(rf"\b{PREFIX}(\w+)", swap, text)


# FO4
def fo4(corner, folder: Path, inverter: Path = Path("build/extracted/wolt_inv_1.spice")):
    """The template inverter's FO4 chain at a corner, as wolt char's scale job measures it."""
    path = Path(inverter).resolve()
    if not path.is_file():
        raise BlockError(f"missing extracted netlist {inverter}; run signoff extract first")
    Path(folder).mkdir(parents=True, exist_ok=True)
    return benches.settle_chain(
        lambda bench: spice.simulate([bench], corner.process, corner.temp, folder, f"fo4_{corner.name}")[0],
        path.read_text(), corner.vdd, benches.first_guess(corner.vdd), include=str(path))


# FLOW
def _environment(threads: int) -> dict:
    environment = dict(os.environ, NUM_CORES=str(threads))
    # Yosys's abc hangs on a long TMPDIR when TERM is unset or dumb.
    environment["TMPDIR"] = "/tmp"
    return environment


def run_flow(config: Path, log: Path, threads: int, progress=print) -> float:
    """Every step from synthesis to the final GDS; returns the elapsed time in s."""
    flow = flow_home()
    start = time.monotonic()
    environment = _environment(threads)
    with open(log, "w") as handle:
        for step in STEPS:
            begun = time.monotonic()
            command = ["make", "-f", str(flow / "Makefile"), f"DESIGN_CONFIG={Path(config).resolve()}", step]
            handle.write(f"$ {' '.join(command)}\n")
            handle.flush()
            process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, env=environment)
            while True:
                try:
                    code = process.wait(timeout=HEARTBEAT)
                    break
                except subprocess.TimeoutExpired:
                    progress(f"block: {step} running, {time.monotonic() - begun:.0f} s")
            if code != 0:
                raise BlockError(f"the flow's {step} step failed (exit {code}); see {log}")
            progress(f"block: {step} done in {time.monotonic() - begun:.0f} s "
                     f"({STEPS.index(step) + 1} of {len(STEPS)} steps)")
    return time.monotonic() - start


def results(out: Path) -> Path:
    return Path(out) / "flow" / "results" / kit.KIT / TOP / "base"


def collect(out: Path) -> None:
    """The final views beside the run, where signoff's routed check reads them."""
    found = results(out)
    for name in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef", "6_final.sdc"):
        source = found / name
        if not source.is_file():
            raise BlockError(f"the flow left no {source}")
        shutil.copyfile(source, Path(out) / name)


def route_violations(out: Path) -> int:
    log = Path(out) / "flow" / "logs" / kit.KIT / TOP / "base" / "5_2_route.log"
    if not log.is_file():
        raise BlockError(f"missing detailed-route log {log}")
    counts = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not counts:
        raise BlockError(f"{log} gives no violation count")
    return int(counts[-1])


# CELL USE
@dataclass(frozen=True)
class CellUse:
    used: dict[str, int]  # library cell -> instances
    unused: tuple[str, ...]  # built but not placed
    not_built: tuple[str, ...]
    fill: dict[str, int]

    def lines(self) -> list[str]:
        used = ", ".join(f"{name} x{count}" for name, count in self.used.items())
        lines = [f"block: uses {used}"]
        if self.fill:
            lines.append("block: fill " + ", ".join(f"{name} x{count}" for name, count in self.fill.items()))
        lines.append("block: built but unused: " + (", ".join(self.unused) or "none"))
        lines.append("block: not built yet: " + (", ".join(self.not_built) or "none"))
        return lines


def cell_use(masters, built=BUILT) -> CellUse:
    """Which library cells the instance masters use; a kit cell other than a fill cell is an error."""
    counts: dict[str, int] = {}
    for master in masters:
        counts[master] = counts.get(master, 0) + 1
    strangers = sorted(name for name in counts if not name.startswith(PREFIX) and name not in FILL_CELLS)
    if strangers:
        raise BlockError(f"the block places cells outside the library and the kit's fill cells: {', '.join(strangers)}")
    unknown = sorted(name for name in counts if name.startswith(PREFIX) and name[len(PREFIX):] not in CELLS)
    if unknown:
        raise BlockError(f"the block places unknown cells {', '.join(unknown)}")
    library = [PREFIX + short for short in CELLS]
    return CellUse(
        used={name: counts[name] for name in library if name in counts},
        unused=tuple(name for name in library if name not in counts and name[len(PREFIX):] in built),
        not_built=tuple(name for name in library if name[len(PREFIX):] not in built),
        fill={name: counts[name] for name in FILL_CELLS if name in counts})


# OPENROAD CHECKS OF THE ROUTED BLOCK
def physical_script(odb: Path) -> str:
    return f"""\
read_db {Path(odb).resolve()}
set block [ord::get_db_block]
set area 0
foreach inst [$block getInsts] {{
  set master [$inst getMaster]
  puts "master [$master getName]"
  set signal 0
  foreach term [$master getMTerms] {{
    if {{[$term getSigType] == "SIGNAL"}} {{ set signal 1 }}
  }}
  if {{$signal}} {{ set area [expr {{$area + [$master getWidth] * [$master getHeight]}}] }}
}}
set unit [expr {{double([$block getDbUnitsPerMicron])}}]
set core [$block getCoreArea]
puts "cell_area_um2 [expr {{$area / $unit / $unit}}]"
puts "core_area_um2 [expr {{[$core dx] * [$core dy] / $unit / $unit}}]"
check_antennas
"""


@dataclass(frozen=True)
class Physical:
    masters: tuple[str, ...]
    cell_area: float  # um2, instances with signal pins
    core_area: float  # um2
    antenna_nets: int
    antenna_pins: int

    @property
    def utilisation(self) -> float:
        return self.cell_area / self.core_area


def read_physical(text: str, source: str = "openroad output") -> Physical:
    masters = tuple(re.findall(r"^master (\S+)$", text, re.M))
    figures = {}
    for name in ("cell_area_um2", "core_area_um2"):
        found = re.search(rf"^{name} ([0-9.eE+-]+)$", text, re.M)
        if not found:
            raise BlockError(f"{source} gives no {name}")
        figures[name] = float(found.group(1))
    nets = re.search(r"Found (\d+) net violations", text)
    pins = re.search(r"Found (\d+) pin violations", text)
    if not nets or not pins:
        raise BlockError(f"{source} gives no check_antennas count")
    if not masters:
        raise BlockError(f"{source} lists no instance")
    if not figures["core_area_um2"] > 0:
        raise BlockError(f"{source} gives a core area of {figures['core_area_um2']}")
    return Physical(masters, figures["cell_area_um2"], figures["core_area_um2"], int(nets.group(1)),
                    int(pins.group(1)))


def _tool(command: list[str], script: str, path: Path) -> str:
    path.write_text(script)
    result = subprocess.run(command + [str(path)], capture_output=True, text=True)
    text = result.stdout + result.stderr
    path.with_suffix(".log").write_text(text)
    if result.returncode != 0:
        raise BlockError(f"{command[0]} failed (exit {result.returncode}) on {path}; see {path.with_suffix('.log')}")
    return text


def physical(out: Path) -> Physical:
    script = Path(out) / "physical.tcl"
    text = _tool(["openroad", "-no_init", "-no_splash", "-exit"], physical_script(Path(out) / "6_final.odb"), script)
    return read_physical(text, str(script.with_suffix(".log")))


# TIMING
def timing_script(liberty: Path, out: Path, period_ns: float, transition_ns: float, netlist: Path = Path("6_final.v"),
                  top: str = TOP, spef: Path | None = Path("6_final.spef"), extra: str = "") -> str:
    """OpenSTA's script for one corner. netlist and spef are taken in out unless absolute, and with no
    spef the nets have no parasitics. extra holds constraint lines added after the block's own."""
    out = Path(out).resolve()
    parasitics = f"read_spef {out / spef}\n" if spef is not None else ""
    return f"""\
read_liberty {Path(liberty).resolve()}
read_verilog {out / netlist}
link_design {top}
{parasitics}{constraints(period_ns, transition_ns)}{extra}set_propagated_clock [all_clocks]
set ends [concat [all_outputs] [all_registers -data_pins] [all_registers -async_pins]]
puts "== worst path"
report_checks -path_delay max -group_path_count 1 -digits 5
puts "== rising ends"
report_checks -path_delay max -rise_to $ends -group_path_count 1000 -endpoint_path_count 1 -format end -digits 5
puts "== falling ends"
report_checks -path_delay max -fall_to $ends -group_path_count 1000 -endpoint_path_count 1 -format end -digits 5
puts "== worst hold"
report_checks -path_delay min -group_path_count 1 -digits 5
puts "== power"
set_power_activity -global -activity {ACTIVITY}
set_power_activity -input -activity {ACTIVITY}
report_power -digits 6
puts "== end"
"""


@dataclass(frozen=True)
class Timing:
    slack: float  # ns, worst setup path
    arrival: float  # ns, data arrival of the worst path
    startpoint: str
    endpoint: str
    rising: int  # cell output edges along the worst path
    falling: int
    slowest_rise: float  # ns, latest arrival of a path ending in a rising edge
    slowest_fall: float
    power: float  # W
    hold_slack: float  # ns, worst hold or removal path
    hold_startpoint: str
    hold_endpoint: str
    hold_check: str  # hold, removal or output

    @property
    def ratio(self) -> float:
        return self.slowest_rise / self.slowest_fall


def _section(text: str, name: str, source: str) -> str:
    found = re.search(rf"^== {name}\n(.*?)^== ", text, re.M | re.S)
    if not found:
        raise BlockError(f"{source} has no {name} section")
    return found.group(1)


def _number(value: str, what: str, source: str) -> float:
    try:
        number = float(value)
    except ValueError:
        raise BlockError(f"{source}: unreadable {what} {value!r}") from None
    if not math.isfinite(number):
        raise BlockError(f"{source}: {what} is {value}, not a number")
    return number


# LINES OF THE REPORT
NUMBER = r"-?\d+\.\d+(?:e[-+]\d+)?"
DASHES = ("dashes", re.compile(r"^-+$"))
PIN_LINE = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+([\^v])\s+(\S+)\s+\((\w+)\)$")
PATH_LINES = [
    ("startpoint", re.compile(r"^Startpoint: \S+(?: \(.+\))?$")),
    ("endpoint", re.compile(r"^Endpoint: \S+(?: \(.+\))?$")),
    ("wrapped", re.compile(r"^\s+\(.+\)$")),
    ("group", re.compile(r"^Path Group: \S+$")),
    ("type", re.compile(r"^Path Type: (?:max|min)$")),
    ("header", re.compile(r"^\s+Delay\s+Time\s+Description$")),
    DASHES,
    ("pin", PIN_LINE),
    ("clock pin", re.compile(rf"^\s+{NUMBER}\s+[\^v]\s+\S+\s+\(\w+\)$")),
    ("event", re.compile(rf"^\s*{NUMBER}\s+{NUMBER}(?: [\^v])?\s+(?:clock \S+ \((?:rise|fall) edge\)"
                         r"|clock network delay \((?:propagated|ideal)\)|clock reconvergence pessimism"
                         r"|(?:input|output) external delay|library (?:setup|hold|recovery|removal) time)$")),
    ("total", re.compile(rf"^\s+{NUMBER}\s+data (?:arrival|required) time$")),
    ("slack", re.compile(r"^\s+\S+\s+slack \((?:MET|VIOLATED)\)$")),
    ("none", re.compile(r"^No paths found\.$")),
]
END_LINE = re.compile(r"^(\S+)(?: \(\S+\))?\s+(\S+)\s+(\S+)\s+(\S+) \((?:MET|VIOLATED)\)$")
END_LINES = [
    ("group", re.compile(r"^(?:max|min)_delay/(?:setup|hold|recovery|removal) group \S+$")),
    ("header", re.compile(r"^\s+Required\s+Actual$")),
    ("header", re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$")),
    DASHES,
    ("end", END_LINE),
    ("none", re.compile(r"^No paths found\.$")),
]
POWER_LINES = [
    ("header", re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total$")),
    ("header", re.compile(r"^\s+Power\s+Power\s+Power\s+Power \(Watts\)$")),
    DASHES,
    ("group", re.compile(rf"^(?:Sequential|Combinational|Clock|Macro|Pad)(?:\s+{NUMBER}){{4}}\s+{NUMBER}%$")),
    ("total", re.compile(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+{NUMBER}%$")),
    ("shares", re.compile(rf"^(?:\s+{NUMBER}%){{3}}$")),
]


def _lines(text: str, accepted, name: str, source: str) -> list[tuple[str, re.Match]]:
    """Every line of a section but the blank ones, with the kind of the first pattern it matches."""
    found = []
    for line in text.splitlines():
        if not line.strip():
            continue
        for kind, pattern in accepted:
            match = pattern.match(line)
            if match:
                found.append((kind, match))
                break
        else:
            raise BlockError(f"{source}: unrecognised line in the {name} section: {line!r}")
    return found


# PATHS
def path_edges(path: str, source: str = "timing report") -> tuple[int, int]:
    """Rising and falling cell output edges along one path of report_checks.

    The report lists the startpoint (an input port or the launching register's clock pin), the
    output pin of every stage, and the endpoint, so the stages are the pin lines between the first
    and the last.
    """
    body = re.search(r"^-+\n(.*?)^\s+\S+\s+data arrival time", path, re.M | re.S)
    if not body:
        raise BlockError(f"{source}: a path has no data arrival time")
    pins = [match for kind, match in _lines(body.group(1), PATH_LINES, "path", source) if kind == "pin"]
    if len(pins) < 3:
        raise BlockError(f"{source}: a path with no stage between its startpoint and endpoint")
    rising = falling = 0
    for found in pins[1:-1]:
        if found.group(5) in ("in", "out", "inout"):
            raise BlockError(f"{source}: port {found.group(4)} inside a path")
        rising += found.group(3) == "^"
        falling += found.group(3) == "v"
    return rising, falling


@dataclass(frozen=True)
class TimingPath:
    slack: float
    arrival: float
    startpoint: str
    endpoint: str
    check: str  # setup, hold, recovery, removal, or output for an output port
    text: str


def paths(section: str, source: str, name: str = "worst path") -> list[TimingPath]:
    _lines(section, PATH_LINES, name, source)
    found = []
    for text in re.split(r"^(?=Startpoint: )", section, flags=re.M)[1:]:
        start = re.search(r"^Startpoint: (\S+)", text, re.M)
        end = re.search(r"^Endpoint: (\S+)", text, re.M)
        slack = re.search(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)", text, re.M)
        arrival = re.search(r"^\s*(\S+)\s+data arrival time", text, re.M)
        library = re.search(r"library (\w+) time$", text, re.M)
        check = library.group(1) if library else "output" if re.search(r"output external delay$", text, re.M) else None
        if not (start and end and slack and arrival and check):
            raise BlockError(f"{source}: unreadable path {text.splitlines()[0]!r}")
        found.append(TimingPath(_number(slack.group(1), "slack", source), _number(arrival.group(1), "arrival", source),
                                start.group(1), end.group(1), check, text))
    if not found:
        raise BlockError(f"{source}: the {name} section has no path")
    return found


def _slowest(section: str, name: str, source: str) -> float:
    """The latest data arrival among the endpoints of a report_checks -format end listing."""
    arrivals = [_number(match.group(3), f"arrival at {match.group(1)}", source)
                for kind, match in _lines(section, END_LINES, name, source) if kind == "end"]
    if not arrivals:
        raise BlockError(f"{source}: the {name} section lists no path")
    return max(arrivals)


def _power(section: str, source: str) -> float:
    totals = [match for kind, match in _lines(section, POWER_LINES, "power", source) if kind == "total"]
    if not totals:
        raise BlockError(f"{source}: the power section has no Total line")
    if len(totals) > 1:
        raise BlockError(f"{source}: the power section has {len(totals)} Total lines")
    return _number(totals[0].group(1), "total power", source)


def read_timing(text: str, source: str = "timing report") -> Timing:
    """The figures of one corner's OpenSTA run; the worst setup and hold paths each have the least
    slack over every path group."""
    worst = min(paths(_section(text, "worst path", source), source), key=lambda path: path.slack)
    rising, falling = path_edges(worst.text, source)
    hold = min(paths(_section(text, "worst hold", source), source, "worst hold"), key=lambda path: path.slack)
    return Timing(worst.slack, worst.arrival, worst.startpoint, worst.endpoint, rising, falling,
                  _slowest(_section(text, "rising ends", source), "rising ends", source),
                  _slowest(_section(text, "falling ends", source), "falling ends", source),
                  _power(_section(text, "power", source), source),
                  hold.slack, hold.startpoint, hold.endpoint, hold.check)


def library_slew(liberty: Path, transition: float) -> float:
    """A 20 % to 80 % time in s as the Liberty file's slew values count it, in ns.

    WOLT's tables are scaled to the full swing (slew_derate_from_library 0.6) and the kit's are
    not (1.0), so one input ramp has a different number in each.
    """
    text = _need(liberty).read_text()
    derate = re.search(r"^\s*slew_derate_from_library\s*:\s*([^;\s]+)\s*;", text, re.M)
    lower = re.search(r"^\s*slew_lower_threshold_pct_rise\s*:\s*([^;\s]+)\s*;", text, re.M)
    upper = re.search(r"^\s*slew_upper_threshold_pct_rise\s*:\s*([^;\s]+)\s*;", text, re.M)
    if not (lower and upper) or (float(lower.group(1)), float(upper.group(1))) != (20.0, 80.0):
        raise BlockError(f"{liberty} does not measure slews from 20 % to 80 %")
    factor = _number(derate.group(1), "slew_derate_from_library", str(liberty)) if derate else 1.0
    if not factor > 0:
        raise BlockError(f"{liberty}: slew_derate_from_library {factor} is not positive")
    return transition / factor * 1e9


def time_corner(out: Path, liberty: Path, name: str, period_ns: float, transition: float, *,
                netlist: Path = Path("6_final.v"), top: str = TOP, spef: Path | None = Path("6_final.spef"),
                extra: str = "") -> Timing:
    """One corner's timing; transition is the inputs' 20 % to 80 % time in s."""
    require_tools(("sta",))
    script = Path(out) / f"timing_{name}.tcl"
    text = _tool(["sta", "-no_init", "-no_splash", "-exit"],
                 timing_script(liberty, out, period_ns, library_slew(liberty, transition), netlist, top, spef, extra),
                 script)
    return read_timing(text, str(script.with_suffix(".log")))


# COMMAND
def _time(seconds: float) -> str:
    for unit, scale in (("ps", 1e-12), ("ns", 1e-9), ("us", 1e-6)):
        if seconds < 1000 * scale:
            return f"{seconds / scale:.4g} {unit}"
    return f"{seconds * 1e3:.4g} ms"


def _periods(out: Path, progress) -> dict:
    chains = {}
    for corner in kit.corners():
        chain = fo4(corner, Path(out) / "fo4")
        chains[corner.name] = chain
        progress(f"block: FO4 delay at {corner.name} {_time(chain.unit)}, clock period {_time(PERIOD_FO4 * chain.unit)}")
    return chains


def _timing_lines(name: str, period: float, found: Timing) -> list[str]:
    return [f"block: {name} period {period:.4g} ns, worst slack {found.slack:.4g} ns "
            f"({found.startpoint} to {found.endpoint}, arrival {found.arrival:.4g} ns, "
            f"{found.rising} rising and {found.falling} falling stages), slowest rise {found.slowest_rise:.4g} ns "
            f"over slowest fall {found.slowest_fall:.4g} ns = {found.ratio:.3f}, "
            f"power {found.power * 1e6:.4g} uW at activity {ACTIVITY}",
            f"block: {name} worst hold slack {found.hold_slack:.4g} ns ({found.hold_check} check, "
            f"{found.hold_startpoint} to {found.hold_endpoint})"]


def _prepare(out: Path, verilog: list[Path], platform: Path | None, period: float, transition: float) -> Path:
    out.mkdir(parents=True, exist_ok=True)
    for name in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef", "6_final.sdc"):
        (out / name).unlink(missing_ok=True)
    if (out / "flow").exists():
        shutil.rmtree(out / "flow")
    (out / "constraint.sdc").write_text(constraints(period, transition))
    (out / "keep.tcl").write_text(keep_script())
    config = out / "config.mk"
    config.write_text(design_config(out, platform, verilog, period))
    return config


def run(threads: int, progress=print, out: Path = OUT, views: Views = Views()) -> dict:
    """WOLT's block from RTL to the final GDS, its checks and its timing at every corner."""
    flow_home()
    require_tools()
    for path in RTL:
        _need(path)
    out = Path(out)
    platform = write_platform(PLATFORM, views)
    progress(f"block: platform copy in {platform}")
    chains = _periods(out, progress)
    typical = chains[TYPICAL]
    config = _prepare(out, list(RTL), platform, PERIOD_FO4 * typical.unit * 1e9,
                      library_slew(views.liberty(TYPICAL), typical.transition))
    elapsed = run_flow(config, out / "flow.log", threads, progress)
    collect(out)
    progress(f"block: flow done in {elapsed:.0f} s on {threads} threads")

    violations = route_violations(out)
    found = physical(out)
    use = cell_use(found.masters)
    for line in use.lines():
        progress(line)
    progress(f"block: detailed-route violations {violations}")
    progress(f"block: antenna violations {found.antenna_nets} nets, {found.antenna_pins} pins")
    progress(f"block: cell area {found.cell_area:.1f} um2, core utilisation {100 * found.utilisation:.2f} %")

    timings = {}
    for corner in kit.corners():
        chain = chains[corner.name]
        period = PERIOD_FO4 * chain.unit * 1e9
        timings[corner.name] = time_corner(out, views.liberty(corner.name), corner.name, period, chain.transition)
        for line in _timing_lines(corner.name, period, timings[corner.name]):
            progress(line)
    return {"elapsed": elapsed, "violations": violations, "physical": found, "use": use, "timing": timings}


def run_kit(threads: int, progress=print, out: Path = KIT_OUT) -> dict:
    """The same RTL on the flow's stock platform with the kit's cells, timed at 1.2 V."""
    home = flow_home()
    require_tools()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    wrapper = out / RTL[1].name
    wrapper.write_text(kit_wrapper(_need(RTL[1]).read_text()))
    chain = fo4(kit.corner(TYPICAL), out / "fo4")
    period = PERIOD_FO4 * chain.unit * 1e9
    progress(f"block: kit run at the clock period of WOLT's {TYPICAL}, {period:.4g} ns")
    liberty = home / "platforms" / kit.KIT / "lib" / KIT_TYPICAL_LIB
    config = _prepare(out, [_need(RTL[0]), wrapper], None, period, library_slew(liberty, chain.transition))
    elapsed = run_flow(config, out / "flow.log", threads, progress)
    collect(out)
    progress(f"block: kit flow done in {elapsed:.0f} s on {threads} threads")
    found = physical(out)
    progress(f"block: kit cell area {found.cell_area:.1f} um2, core utilisation {100 * found.utilisation:.2f} %")
    timing = time_corner(out, liberty, TYPICAL, period, chain.transition)
    for line in _timing_lines(f"kit {TYPICAL}", period, timing):
        progress(line)
    return {"elapsed": elapsed, "physical": found, "timing": timing}
