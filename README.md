# WOLT

WOLT is a standard-cell library for IHP SG13G2 whose rise and fall delays stay matched at the nominal 1.2 V supply and at a near-threshold 0.45 V supply. Every cell is sized from one PMOS/NMOS width ratio s, one NMOS channel length Ln and the stack factors, chosen by a ratio sweep over both supplies. A longer sg13_lv_nmos has a lower threshold (0.429 V at the chosen 0.145 um against 0.453 V at 0.13 um, tt and 25 C, in the sweep that wrote the template), which strengthens it more near threshold than at 1.2 V, so Ln closes the gap between the ratios that balance the two supplies. The cells are drawn by our own KLayout PCells, signed off with the kit's DRC and LVS, and characterised from ngspice runs on extracted netlists.

## Set-up

On a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make` | installs the `wolt` package into build/venv, builds every drawn cell, extracts and characterises it, copies the small views into cdl/, lef/, verilog/ and lib/, and places and routes the block |
| `make check` | builds the library, runs the tests (pytest, one worker a core), places and routes the block and then runs `signoff run signoff/wolt.toml` |

`make check` never copies views, so a committed view that differs from a fresh build fails sign-off's rebuilt check. After a change to a cell, run `make` and commit the views.

## Tools

The build needs the machine's EDA tools on PATH: ngspice, KLayout, Magic, Netgen, Yosys, OpenROAD and OpenSTA (`sta`), and `signoff`, the project's sign-off command. The block needs OpenROAD-flow-scripts at `$FLOW_HOME` (its flow folder). The kit must be at `$PDK_ROOT/ihp-sg13g2` (default /opt/pdk). ngspice is run with the kit's .spiceinit and `PDK=ihp-sg13g2`, one thread per run.

`signoff run signoff/wolt.toml` judges the library. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending with its reason, and the library is not signed off while that list holds a row.

## Commands

| Command | Writes |
|---|---|
| `wolt sweep-ratio --vdd 1.2 --vdd-low 0.45` | spec/template.yaml (s, Ln, stack factors and lengths, Wn, s_bal, thresholds at 0.13 um and at Ln, schematic-level skews) |
| `wolt build inv_1 nand2_1` | build/gds, build/cdl, build/lef, build/verilog (`--views gds,cdl` for some) |
| `wolt char --corner tt,ss --vdd 1.2` | build/lib/wolt_CORNER.lib at the chosen corners (all four by default), specify blocks in build/verilog, and the balance summary |
| `wolt block` | build/platform (a copy of the flow's ihp-sg13g2 platform with WOLT's views) and build/block (the counter-and-multiplexer block from rtl/, placed and routed to 6_final.gds), and prints the cells used, the route and antenna counts and the block's timing at the four corners (worst setup and hold paths, rise over fall, power); `--kit` runs the same RTL on the stock platform into build/block-kit |
| `wolt effort [CELL ...] [--corner ...] [--ramp]` | prints g and p, rise and fall, from the RC fit and the fanout fit with their differences and the fanout fit's residual, per pin and corner, beside the lecture's step and estimate; both fits are driven by wolt_inv_1's own output edge recorded in a uniform FO4 chain, or by the balance bench's straight ramp with `--ramp` (run folders under build/effort) |
| `wolt chain --cin 1 --cload 64 [--vdd-low] [--corner NAME] [--cell NETLIST]` | prints the chain of wolt_inv_1 sized for its slower input edge at each corner (Cin and Cload in units of its C_in), every candidate stage count with the effort values fitted at its own stage effort, and the predicted against the ngspice delay of every stage and of the chain with the three gaps per input edge (run folders under build/chain). `--cell tests/cases/skewed_inverter.sp` builds the chain from the skewed inverter. The command exits with 1 when a gap is past its bound in the specification. |

With no cell names, `wolt build` and `wolt char` take every drawn cell: today inv_1, nand2_1, nor2_1, aoi21_1, buf_2, tiehi, tielo and the register dfrbp_1. A cell that the library does not have is an error that names the valid ones, and nothing is written.

## Layout of the repository

| Path | Contents |
|---|---|
| wolt/ | the package: sizing, schematics, PCells, view writers, benches, ratio sweep |
| benches/ | bench commands that signoff runs (`skew.py`, `effort.py`, `chain.py`) |
| studies/ | studies that signoff does not run: the register's balance and hold studies (`dfrbp_balance.py`, `dfrbp_hold.py`), its constraint and pulse-width entries against a search at a finer step (`register_constraints.py`), and the comparison with the kit's cells (`kit_compare.py`) |
| spec/template.yaml | the sizing template, written by the sweep |
| cdl/, lef/, verilog/, lib/ | committed views, copied from build/ by `make` |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/sizing.rst | how s, Ln, Wn and the stack factors were chosen, with the sweep's figures |
| doc/characterisation.rst | how the Liberty is made, the balance summary, and the cells against the kit's |
| doc/register.rst | the register wolt_dfrbp_1: circuit, sizing, layout, function trials, balance and characterisation |
| doc/effort.rst | rise and fall logical effort and parasitic delay of every timed cell at four corners, both fits |
| doc/chain.rst | the inverter chain sized for its slower input edge: candidates, sizes, predicted against ngspice per stage at four corners, the skewed inverter and the planted rise-for-fall fault |
| doc/block.rst | the routed block: platform copy, cells used, route and antenna counts, setup and hold timing and power at four corners, and the same RTL on the kit's cells |
| rtl/ | the demonstration block and its wrapper |
| doc/design_review.rst | findings raised on the plan and what covers each |
| tests/ | pytest suite; tests/cases holds inputs we wrote |

## Balance figure

The balance of a cell is its worst max(tpLH, tpHL) / min(tpLH, tpHL) over every arc and every side state that sensitises it. Each input is driven by a straight ramp whose 20 % to 80 % time is the FO4 output transition of wolt_inv_1 at that corner, equal for both edges, and the output drives a capacitor of four times the pin capacitance (charge over swing). signoff runs this bench as `skew_CELL` on the netlists it extracts, at every corner, against the specification's bound of 1.20.
