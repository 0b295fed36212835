import re
from pathlib import Path

from ..library import CELLS


def _expression(function: str) -> str:
    if function in ("0", "1"):
        return f"1'b{function}"
    return re.sub(r"!", "~", function)


REGISTER_PINS = ("CLK", "D", "RESET_B")  # the register's inputs: rising-edge clock, data, active-low clear
REGISTER_TIMING = ("q_rise", "q_fall", "qn_rise", "qn_fall", "clear", "preset", "setup_rise", "setup_fall",
                   "hold_rise", "hold_fall", "recovery", "removal", "clk_high", "clk_low", "reset_low")


def register(short: str, timing: dict | None = None) -> str:
    """Model of a rising-edge register with an asynchronous active-low clear; timing, in ns, adds
    its specify block (keys of REGISTER_TIMING)."""
    cell = CELLS[short]
    if cell.inputs != REGISTER_PINS or len(cell.outputs) != 2:
        raise ValueError(f"{cell.name} is not a register with inputs {', '.join(REGISTER_PINS)} and Q, Q_N")
    q, q_n = cell.outputs
    ports = cell.outputs + cell.inputs
    lines = ["`timescale 1ns/1ps", "`celldefine", f"module {cell.name} ({', '.join(ports)});"]
    lines += [f"  output {pin};" for pin in cell.outputs]
    lines += [f"  input {pin};" for pin in cell.inputs]
    lines += ["", "  reg state;", "",
              "  always @(posedge CLK or negedge RESET_B)",
              "    if (!RESET_B)",
              "      state <= 1'b0;",
              "    else",
              "      state <= D;", "",
              f"  assign {q} = state;",
              f"  assign {q_n} = ~state;"]
    if timing:
        missing = [key for key in REGISTER_TIMING if key not in timing]
        if missing:
            raise ValueError(f"{cell.name} has no {', '.join(missing)} for its specify block")
        value = {key: f"{timing[key]:.6g}" for key in REGISTER_TIMING}
        lines += ["", "  specify",
                  f"    (posedge CLK => ({q} : D)) = ({value['q_rise']}, {value['q_fall']});",
                  f"    (posedge CLK => ({q_n} : D)) = ({value['qn_rise']}, {value['qn_fall']});",
                  f"    (negedge RESET_B => ({q} : 1'b0)) = ({value['clear']}, {value['clear']});",
                  f"    (negedge RESET_B => ({q_n} : 1'b0)) = ({value['preset']}, {value['preset']});",
                  f"    $setuphold (posedge CLK, posedge D, {value['setup_rise']}, {value['hold_rise']});",
                  f"    $setuphold (posedge CLK, negedge D, {value['setup_fall']}, {value['hold_fall']});",
                  f"    $recrem (posedge RESET_B, posedge CLK, {value['recovery']}, {value['removal']});",
                  f"    $width (posedge CLK, {value['clk_high']});",
                  f"    $width (negedge CLK, {value['clk_low']});",
                  f"    $width (negedge RESET_B, {value['reset_low']});",
                  "  endspecify"]
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def functional(short: str, delays: dict | None = None) -> str:
    """Model of a cell; delays {input: (rise, fall) in ns} add a specify block to a combinational one,
    and a register takes its timing as register() does."""
    cell = CELLS[short]
    if cell.sequential:
        return register(short, delays)
    ports = cell.outputs + cell.inputs
    lines = ["`timescale 1ns/1ps", "`celldefine", f"module {cell.name} ({', '.join(ports)});"]
    lines += [f"  output {pin};" for pin in cell.outputs]
    lines += [f"  input {pin};" for pin in cell.inputs]
    lines.append("")
    lines += [f"  assign {pin} = {_expression(cell.function[pin])};" for pin in cell.outputs]
    if delays:
        missing = [pin for pin in cell.inputs if pin not in delays]
        if missing:
            raise ValueError(f"{cell.name} has no delay for {', '.join(missing)}")
        lines += ["", "  specify"]
        for pin in cell.inputs:
            rise, fall = delays[pin]
            lines += [f"    ({pin} => {output}) = ({rise:.6g}, {fall:.6g});" for output in cell.outputs]
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write(short: str, folder: Path, delays: dict | None = None) -> Path:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELLS[short].name}.v"
    path.write_text(functional(short, delays))
    return path
