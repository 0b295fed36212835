import re

import pytest

from wolt import schematic, spice
from wolt.library import CELLS
from wolt.template import Template

# RESULT PARSING


def test_parse_reads_every_point():
    text = "noise\n@@ 0 tplh=1.5e-11 tphl=2e-11\nmore noise\n@@ 1 tplh=3e-11 tphl=4E-11\n"
    assert spice.parse(text, 2, ("tplh", "tphl")) == [
        {"tplh": 1.5e-11, "tphl": 2e-11},
        {"tplh": 3e-11, "tphl": 4e-11},
    ]


def test_garbled_value_is_an_error():
    # A failed measure leaves its variable empty in the echo.
    text = "@@ 0 tplh= tphl=2e-11\n"
    with pytest.raises(spice.SpiceError, match="no number for tplh"):
        spice.parse(text, 1, ("tplh", "tphl"))


def test_garbled_line_is_an_error():
    with pytest.raises(spice.SpiceError, match="unparsed"):
        spice.parse("@@ zero tplh=1e-11\n", 1, ("tplh",))
    with pytest.raises(spice.SpiceError, match="unparsed field"):
        spice.parse("@@ 0 tplh 1e-11\n", 1, ("tplh",))


def test_missing_point_is_an_error():
    with pytest.raises(spice.SpiceError, match="no result for point 1 of 2"):
        spice.parse("@@ 0 tplh=1e-11\n", 2, ("tplh",))


def test_missing_measure_is_an_error():
    with pytest.raises(spice.SpiceError, match="lacks tphl"):
        spice.parse("@@ 0 tplh=1e-11\n", 1, ("tplh", "tphl"))


def test_empty_output_is_an_error():
    with pytest.raises(spice.SpiceError, match="no result for point 0"):
        spice.parse("", 1, ("tplh",))


def test_numbers_with_suffixes():
    assert spice.number("0.450u") == pytest.approx(0.45e-6)
    assert spice.number("1meg") == pytest.approx(1e6)
    assert spice.number("2.516e-13") == pytest.approx(2.516e-13)
    with pytest.raises(spice.SpiceError):
        spice.number("1.2x")


# DECKS


def _template(s):
    return Template(s=s, kn2=2.0, kp2=2.0, wn_um=0.45)


def test_sizes_become_parameters():
    texts = [schematic.spice("inv_1", _template(s), name="dut") for s in (1.5, 2.0)]
    skeleton, values = spice.parameterise(texts)
    assert "w={p0}" in skeleton and "w=4.5e-07" in skeleton
    assert values[0][0] == pytest.approx(0.675e-6) and values[1][0] == pytest.approx(0.9e-6)


def test_batch_with_different_fingers_is_refused():
    texts = [schematic.spice("inv_1", _template(s), name="dut") for s in (2.0, 3.0)]
    with pytest.raises(spice.SpiceError, match="differ"):
        spice.parameterise(texts)


def test_batch_is_bounded():
    bench = spice.Bench("r1 a 0 1k\n", "op", (), ())
    with pytest.raises(spice.SpiceError, match="more than"):
        spice.deck([bench] * (spice.MAX_POINTS + 1), "tt", 25)


# BALANCE BENCH


def test_every_sensitising_side_state_is_an_arc():
    states = {pin: sorted(a.state for a in spice.arcs(CELLS["aoi21_1"]) if a.pin == pin) for pin in ("A1", "B1")}
    assert states == {"A1": ["10"], "B1": ["00", "01", "10"]}
    states = {pin: sorted(a.state for a in spice.arcs(CELLS["oai21_1"]) if a.pin == pin) for pin in ("A1", "B1")}
    assert states == {"A1": ["01"], "B1": ["01", "10", "11"]}
    assert all(arc.inverting for arc in spice.arcs(CELLS["nor2_1"]))


def test_bench_scales_drive_and_load_by_pin_width():
    template = _template(2.0)
    inverter = schematic.spice("inv_1", template, name="bench_inv")
    dut = schematic.spice("nand2_1", template)
    bench = spice.balance_bench(CELLS["nand2_1"], dut, inverter, 1.2, 75e-12).bench.netlist
    # Pin A has 0.9 um of NMOS and 0.9 um of PMOS gate, the inverter 1.35 um in all.
    ratio = 1.8 / 1.35
    multipliers = {name: float(m) for name, m in re.findall(r"subckt (bench_\w+_a) .*?m=([\d.e-]+)", bench, re.S)}
    assert multipliers["bench_first_a"] == pytest.approx(ratio / 16, rel=1e-6)
    assert multipliers["bench_second_a"] == pytest.approx(ratio / 4, rel=1e-6)
    assert multipliers["bench_load_a"] == pytest.approx(ratio * 4, rel=1e-6)


def test_worst_state_sets_the_skew():
    cell = CELLS["nand2_1"]
    template = _template(2.0)
    balance = spice.balance_bench(cell, schematic.spice("nand2_1", template),
                                  schematic.spice("inv_1", template, name="bench_inv"), 1.2, 75e-12)
    for slow in (0, 1):
        values = {}
        for index, (arc, rise, fall) in enumerate(balance.arcs):
            values[rise] = 1.3e-10 if index == slow else 1.05e-10
            values[fall] = 1.0e-10
        assert balance.skew(values) == pytest.approx(1.3)


@pytest.mark.parametrize("slow_edge", ["rise", "fall"])
def test_skew_takes_either_edge_as_the_slower(slow_edge):
    cell = CELLS["inv_1"]
    template = _template(2.0)
    balance = spice.balance_bench(cell, schematic.spice("inv_1", template),
                                  schematic.spice("inv_1", template, name="bench_inv"), 1.2, 75e-12)
    (_, rise, fall), = balance.arcs
    values = {rise: 1.0e-10, fall: 1.0e-10}
    values[rise if slow_edge == "rise" else fall] = 1.25e-10
    assert balance.skew(values) == pytest.approx(1.25)


# NGSPICE


@pytest.mark.ngspice
def test_crash_is_an_error(tmp_path):
    bench = spice.Bench("xbroken a 0 no_such_model\n", "op", ("let v1 = 1",), ("v1",))
    with pytest.raises(spice.SpiceError):
        spice.simulate([bench], "tt", 25, tmp_path)


@pytest.mark.ngspice
def test_failed_measure_is_an_error(tmp_path):
    # The output never crosses half the supply, so the measure fails.
    netlist = "vin a 0 pwl(0 0 1n 1.2)\nr1 a b 1k\nr2 b 0 10\n"
    measure = "meas tran late trig v(a) val=0.6 rise=1 targ v(b) val=0.6 rise=1"
    bench = spice.Bench(netlist, "tran 10p 2n", (measure,), ("late",))
    with pytest.raises(spice.SpiceError, match="no number for late"):
        spice.simulate([bench], "tt", 25, tmp_path)


@pytest.mark.ngspice
def test_loop_memory_stays_flat(tmp_path):
    # After every point a shell reads VmRSS of the ngspice process from
    # /proc/PID/status, walking up from the shell to the process named ngspice.
    (tmp_path / "rss.sh").write_text(
        "p=$PPID\n"
        "for hop in 1 2 3; do\n"
        "  name=$(sed -n 's/^Name:[[:space:]]*//p' /proc/$p/status)\n"
        "  [ \"$name\" = ngspice ] && break\n"
        "  p=$(sed -n 's/^PPid:[[:space:]]*//p' /proc/$p/status)\n"
        "done\n"
        "echo \"RSS $name $(sed -n 's/^VmRSS:[[:space:]]*\\([0-9]*\\).*/\\1/p' /proc/$p/status)\"\n"
    )
    benches = []
    for index in range(50):
        template = _template(1.5 + 0.01 * index)
        balance = spice.balance_bench(CELLS["inv_1"], schematic.spice("inv_1", template),
                                      schematic.spice("inv_1", template, name="bench_inv"), 1.2, 75e-12)
        bench = balance.bench
        stop = bench.analysis.split()[2]
        # About 1,300 time points a run, where a kept transient grows by megabytes.
        benches.append(spice.Bench(bench.netlist, f"tran 1.25p {stop} 0 1.25p", bench.measures, bench.names))
    text = spice.run(spice.deck(benches, "tt", 25, probe="shell sh rss.sh"), tmp_path, "memory")
    spice.parse(text, 50, benches[0].names)
    readings = re.findall(r"^RSS (\S+) (\d+)$", text, re.M)
    assert len(readings) == 50
    assert {name for name, _ in readings} == {"ngspice"}
    growth_kb = int(readings[-1][1]) - int(readings[0][1])
    assert growth_kb < 5 * 1024, f"ngspice grew by {growth_kb} kB over 49 runs"


def test_delay_past_the_window_is_an_error():
    template = _template(2.0)
    balance = spice.balance_bench(CELLS["inv_1"], schematic.spice("inv_1", template),
                                  schematic.spice("inv_1", template, name="bench_inv"), 1.2, 75e-12)
    (arc, rise, fall), = balance.arcs
    assert balance.skew({rise: 75e-12 * spice.LONGEST, fall: 75e-12}) == pytest.approx(spice.LONGEST)
    with pytest.raises(spice.SpiceError, match="longer than the bench allows"):
        balance.skew({rise: 75e-12 * (spice.LONGEST + 0.1), fall: 75e-12})


def test_bench_follows_the_port_order_of_the_netlist():
    template = _template(2.0)
    inverter = schematic.spice("inv_1", template, name="bench_inv")
    dut = schematic.spice("nand2_1", template)
    reordered = dut.replace(".subckt wolt_nand2_1 Y A B VDD VSS", ".subckt wolt_nand2_1 VSS B A Y VDD")
    bench = spice.balance_bench(CELLS["nand2_1"], reordered, inverter, 1.2, 75e-12).bench.netlist
    assert "xdut_a 0 side_a_b in_a y_a vdd wolt_nand2_1" in bench
    with pytest.raises(spice.SpiceError, match="has ports"):
        spice.balance_bench(CELLS["nand2_1"], dut.replace(" B VDD", " B C VDD"), inverter, 1.2, 75e-12)
