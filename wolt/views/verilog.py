import re
from pathlib import Path

from ..library import CELLS


def _expression(function: str) -> str:
    if function in ("0", "1"):
        return f"1'b{function}"
    return re.sub(r"!", "~", function)


REGISTER_PINS = ("CLK", "D", "RESET_B")  # the register's inputs: rising-edge clock, data, active-low clear


def register(short: str) -> str:
    """Model of a rising-edge register with an asynchronous active-low clear."""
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
              f"  assign {q_n} = ~state;",
              "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def functional(short: str, delays: dict | None = None) -> str:
    """Model of a cell; delays {input: (rise, fall) in ns} add a specify block to a combinational one."""
    cell = CELLS[short]
    if cell.sequential:
        if delays:
            raise ValueError(f"{cell.name} takes no specify block until its characterisation lands")
        return register(short)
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
