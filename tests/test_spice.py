import re
from pathlib import Path

import pytest

from wolt import benches as bench_module
from wolt import kit, schematic, spice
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
    assert spice.number("0.450u") == pytest.approx(0.45e-6, rel=1e-6, abs=0)
    assert spice.number("1meg") == pytest.approx(1e6, rel=1e-6, abs=0)
    assert spice.number("2.516e-13") == pytest.approx(2.516e-13, rel=1e-6, abs=0)
    with pytest.raises(spice.SpiceError):
        spice.number("1.2x")


# DECKS


def _template(s):
    return Template(s=s, kn2=2.0, kp2=2.0, wn_um=0.45)


def test_sizes_become_parameters():
    texts = [schematic.spice("inv_1", _template(s), name="dut") for s in (1.5, 2.0)]
    skeleton, values = spice.parameterise(texts)
    assert "w={p0}" in skeleton and "w=4.5e-07" in skeleton
    assert values[0][0] == pytest.approx(0.675e-6, rel=1e-6, abs=0) and values[1][0] == pytest.approx(0.9e-6, rel=1e-6, abs=0)


def test_batch_with_different_fingers_is_refused():
    texts = [schematic.spice("inv_1", _template(s), name="dut") for s in (2.0, 3.0)]
    with pytest.raises(spice.SpiceError, match="differ"):
        spice.parameterise(texts)


def test_batch_is_bounded():
    bench = spice.Bench("r1 a 0 1k\n", "op", (), ())
    with pytest.raises(spice.SpiceError, match="more than"):
        spice.deck([bench] * (spice.MAX_POINTS + 1), "tt", 25)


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
    stimulus = bench_module.Stimulus(1.2, 60e-12, 70e-12)
    for index in range(50):
        template = _template(1.5 + 0.01 * index)
        bench = bench_module.balance_bench(CELLS["inv_1"], schematic.spice("inv_1", template), stimulus).bench
        stop = bench.analysis.split()[2]
        # About 1,300 time points a run, where a kept transient grows by megabytes.
        analysis = f"tran 1p {stop} 0 1p"
        control = tuple(analysis if line.startswith("tran ") else line for line in bench.measures)
        benches.append(spice.Bench(bench.netlist, analysis, control, bench.names, bench.variables))
    text = spice.run(spice.deck(benches, "tt", 25, probe="shell sh rss.sh"), tmp_path, "memory")
    spice.parse(text, 50, benches[0].reported)
    readings = re.findall(r"^RSS (\S+) (\d+)$", text, re.M)
    assert len(readings) == 50
    assert {name for name, _ in readings} == {"ngspice"}
    growth_kb = int(readings[-1][1]) - int(readings[0][1])
    assert growth_kb < 5 * 1024, f"ngspice grew by {growth_kb} kB over 49 runs"


def test_variables_are_reported_beside_vectors():
    bench = spice.Bench("r1 a 0 1k\n", "op", ("let x = 1", 'set y = "2"'), ("x",), ("y",))
    text = spice.deck([bench], "tt", 25)
    assert 'echo "@@ 0 x=$&x y=$y"' in text


def test_header_replaces_the_model_lines():
    bench = spice.Bench("r1 a 0 1k\n", "op", (), ())
    text = spice.deck([bench], "tt", 25, header="/some/header.spice")
    assert ".include /some/header.spice" in text
    assert ".lib" not in text and ".temp" not in text


# SIGNOFF COMMAND BENCHES
SIGNOFF_ENV = {"SIGNOFF_NETLIST": "build/extracted/wolt_inv_1.spice", "SIGNOFF_HEADER": "header.spice",
               "SIGNOFF_DIR": "run", "SIGNOFF_VDD": "0.45", "SIGNOFF_PROCESS": "ss", "SIGNOFF_TEMP": "-40",
               "SIGNOFF_CORNER": "ss_0p45V_m40C"}


def test_signoff_run_reads_the_corner_and_folders():
    given = spice.signoff_run(SIGNOFF_ENV)
    assert given.corner == kit.Corner("ss_0p45V_m40C", "ss", 0.45, -40.0)
    assert given.folder == Path("run") / "ngspice" and given.header == "header.spice"


@pytest.mark.parametrize("missing", [("SIGNOFF_CORNER",), ("SIGNOFF_VDD", "SIGNOFF_DIR")])
def test_signoff_run_names_what_is_missing(missing):
    environ = {key: value for key, value in SIGNOFF_ENV.items() if key not in missing}
    with pytest.raises(spice.BenchEnvironmentError, match=", ".join(sorted(missing, key=spice.SIGNOFF_NEEDED.index))):
        spice.signoff_run(environ)
