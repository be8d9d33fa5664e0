# Generator benchmark tests

import inspect
import os
import shutil
import subprocess
import sys
import textwrap

import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import bench_gen  # noqa: E402

GATPOLY = (5, 0)


def gds_bytes(structures):
    import struct

    def record(kind, data_type, body=b""):
        if len(body) % 2:
            body += b"\0"
        return struct.pack(">HBB", len(body) + 4, kind, data_type) + body

    def name(text):
        return record(0x06, 0x06, text.encode("ascii"))

    def points(*values):
        return record(0x10, 0x03, struct.pack(f">{len(values)}i", *values))

    out = [record(0x00, 0x02, struct.pack(">h", 600)), record(0x01, 0x02, bytes(24)),
           record(0x02, 0x06, b"TEST"), record(0x03, 0x05, bytes(16))]
    for structure, shapes, references in structures:
        out += [record(0x05, 0x02, bytes(24)), name(structure)]
        for layer, data_type in shapes:
            out += [record(0x08, 0x00), record(0x0D, 0x02, struct.pack(">h", layer)),
                    record(0x0E, 0x02, struct.pack(">h", data_type)),
                    points(0, 0, 100, 0, 100, 100, 0, 100, 0, 0), record(0x11, 0x00)]
        for index, (child, columns, rows) in enumerate(references):
            if columns == rows == 1:
                out += [record(0x0A, 0x00), record(0x12, 0x06, child.encode("ascii")),
                        points(index * 1000, 0), record(0x11, 0x00)]
            else:
                out += [record(0x0B, 0x00), record(0x12, 0x06, child.encode("ascii")),
                        record(0x13, 0x02, struct.pack(">hh", columns, rows)),
                        points(0, 0, columns * 1000, 0, 0, rows * 1000), record(0x11, 0x00)]
        out.append(record(0x07, 0x00))
    out.append(record(0x04, 0x00))
    return b"".join(out)


def write_gds(path, structures):
    with open(path, "wb") as stream:
        stream.write(gds_bytes(structures))
    return str(path)


def klayout_tile(name, placed, pcell="nmosHV", gates=2, define=True):
    references = [(pcell, 1, 1)] * placed
    devices = [(pcell, [GATPOLY] * gates + [(1, 0)], [])] if define else []
    return devices + [(name, [], references)]


def fake_program(folder, name, body):
    path = os.path.join(folder, name)
    with open(path, "w") as program:
        program.write(f"#!{sys.executable}\n" + textwrap.dedent(inspect.getsource(gds_bytes)) + textwrap.dedent(body))
    os.chmod(path, 0o755)
    return path


def fake_ammlay(folder, garble=None):
    return fake_program(folder, "ammlay", f"""
        import os, sys
        if sys.argv[1] == "help":
            sys.exit(0)
        out = sys.argv[sys.argv.index("--out") + 1]
        for view in ("gds", "netlist", "lef"):
            os.makedirs(os.path.join(out, view))
        for name in sys.argv[2:sys.argv.index("--out")]:
            stream = b"garbled" if name == {garble!r} else gds_bytes([(name, [(1, 0)], [])])
            open(os.path.join(out, "gds", name + ".gds"), "wb").write(stream)
            open(os.path.join(out, "netlist", name + ".spice"), "w").write("* " + name)
            open(os.path.join(out, "lef", name + ".lef"), "w").write("MACRO " + name)
    """)


def fake_klayout(folder, drop=None, empty_code=0):
    return fake_program(folder, "klayout", f"""
        import os, sys
        if "-rd" not in sys.argv:
            sys.exit({empty_code})
        values = dict(sys.argv[i + 1].split("=", 1) for i, arg in enumerate(sys.argv) if arg == "-rd")
        os.makedirs(values["out"], exist_ok=True)
        for name in values["names"].split():
            device, size = name.split("_")[:2]
            rows, columns = map(int, size.split("x"))
            pcell = {{"nmos": "nmosHV", "pmos": "pmosHV"}}[device]
            placed = rows * (columns + 2) - (name == {drop!r})
            stream = gds_bytes([(pcell, [(5, 0), (5, 0)], []), (name, [], [(pcell, 1, 1)] * placed)])
            open(os.path.join(values["out"], name + ".gds"), "wb").write(stream)
    """)


def write_ammlay_tile(folder, name, gds=None, netlist="* tile", lef="MACRO tile"):
    for view in ("gds", "netlist", "lef"):
        os.makedirs(folder / view, exist_ok=True)
    if gds is not None:
        (folder / "gds" / f"{name}.gds").write_bytes(gds)
    if netlist is not None:
        (folder / "netlist" / f"{name}.spice").write_text(netlist)
    if lef is not None:
        (folder / "lef" / f"{name}.lef").write_text(lef)


def sample_times():
    times = {
        "ammlay": {"tiles": [0.50, 0.10, 0.20], "nmos_64x64": [1.2, 1.0, 1.1], "nmos_128x128": [2.0, 2.5, 2.2]},
        "klayout": {"tiles": [5.0, 6.5, 4.0], "nmos_64x64": [4.6, 4.4, 4.5], "nmos_128x128": [5.0, 5.5, 4.8]},
    }
    startup = {"ammlay": [0.02, 0.05, 0.01], "klayout": [4.8, 3.5, 4.0]}
    return times, startup


def sample_run():
    return {"date": "Thu Jan  1 00:00:00 UTC 1970", "cores": 8, "core": None, "load": 0.5,
            "ammlay": "ammlay build NAMES --out OUT", "klayout": "klayout -zz -r pcell_tiles.py",
            "ammlay_empty": "ammlay help", "klayout_empty": "klayout -zz -r empty.py"}


def test_counts_every_placed_device(tmp_path):
    print("reading a 2x2 tile of eight single placements")
    path = write_gds(tmp_path / "nmos_2x2.gds", klayout_tile("nmos_2x2", 8))
    assert bench_gen.check_klayout_tile(path, "nmos_2x2") == 8


def test_counts_the_places_of_an_array(tmp_path):
    print("reading a 2x2 tile placed as one 4 by 2 array")
    structures = [("nmosHV", [GATPOLY, GATPOLY], []), ("nmos_2x2", [], [("nmosHV", 4, 2)])]
    path = write_gds(tmp_path / "nmos_2x2.gds", structures)
    assert bench_gen.check_klayout_tile(path, "nmos_2x2") == 8


@pytest.mark.parametrize("placed", [7, 9])
def test_device_count_off_by_one_fails(tmp_path, placed):
    print(f"reading a 2x2 tile with {placed} devices")
    path = write_gds(tmp_path / "nmos_2x2.gds", klayout_tile("nmos_2x2", placed))
    with pytest.raises(bench_gen.BenchError, match=f"holds {placed} devices, expected 8"):
        bench_gen.check_klayout_tile(path, "nmos_2x2")


@pytest.mark.parametrize("gates", [1, 3])
def test_wrong_gate_count_fails(tmp_path, gates):
    print(f"reading a device variant with {gates} gates")
    path = write_gds(tmp_path / "nmos_1x1.gds", klayout_tile("nmos_1x1", 3, gates=gates))
    with pytest.raises(bench_gen.BenchError, match=f"has {gates} GatPoly shapes, expected 2 gates"):
        bench_gen.check_klayout_tile(path, "nmos_1x1")


def test_sized_tile_needs_its_own_gate_count(tmp_path):
    print("reading a four-gate tile")
    path = write_gds(tmp_path / "t.gds", klayout_tile("pmos_1x1_w36_l0p5_nf4", 3, pcell="pmosHV", gates=4))
    assert bench_gen.check_klayout_tile(path, "pmos_1x1_w36_l0p5_nf4") == 3
    path = write_gds(tmp_path / "t.gds", klayout_tile("pmos_1x1_w36_l0p5_nf4", 3, pcell="pmosHV", gates=2))
    with pytest.raises(bench_gen.BenchError, match="expected 4 gates"):
        bench_gen.check_klayout_tile(path, "pmos_1x1_w36_l0p5_nf4")


def test_other_device_fails(tmp_path):
    print("reading an nmos tile of pmos devices")
    path = write_gds(tmp_path / "nmos_1x1.gds", klayout_tile("nmos_1x1", 3, pcell="pmosHV"))
    with pytest.raises(bench_gen.BenchError, match="places pmosHV, which is not the PCell nmosHV"):
        bench_gen.check_klayout_tile(path, "nmos_1x1")


def test_undefined_device_fails(tmp_path):
    print("reading a tile that places a cell it does not define")
    path = write_gds(tmp_path / "nmos_1x1.gds", klayout_tile("nmos_1x1", 3, define=False))
    with pytest.raises(bench_gen.BenchError, match="which the file does not define"):
        bench_gen.check_klayout_tile(path, "nmos_1x1")


def test_missing_top_cell_fails(tmp_path):
    print("reading a file without the tile's cell")
    path = write_gds(tmp_path / "nmos_1x1.gds", klayout_tile("nmos_1x2", 3))
    with pytest.raises(bench_gen.BenchError, match="has no cell nmos_1x1"):
        bench_gen.check_klayout_tile(path, "nmos_1x1")


def garbled_streams():
    whole = gds_bytes(klayout_tile("nmos_1x1", 3))
    return {
        "empty": (b"", "is empty"),
        "text": (b"GDS\n", "is not a GDS stream"),
        "cut": (whole[:len(whole) // 2], "is not a GDS stream"),
        "no end": (whole[:-4], "before its ENDLIB"),
        "tail": (whole + b"GDS\0", "data after ENDLIB"),
    }


@pytest.mark.parametrize("kind", sorted(garbled_streams()))
def test_garbled_klayout_file_fails(tmp_path, kind):
    print(f"reading a {kind} KLayout file")
    stream, message = garbled_streams()[kind]
    path = tmp_path / "nmos_1x1.gds"
    path.write_bytes(stream)
    with pytest.raises(bench_gen.BenchError, match=message):
        bench_gen.check_klayout_tile(str(path), "nmos_1x1")


def test_missing_klayout_file_fails(tmp_path):
    with pytest.raises(bench_gen.BenchError, match="nmos_1x1.gds is missing"):
        bench_gen.check_klayout_tile(str(tmp_path / "nmos_1x1.gds"), "nmos_1x1")


def test_klayout_written_file(tmp_path):
    print("writing two tiles with KLayout itself, one short of a device")
    script = tmp_path / "tiles.py"
    script.write_text(textwrap.dedent(f"""
        import pya
        for file, single in (("whole", 4), ("short", 3)):
            layout = pya.Layout()
            device = layout.create_cell("nmosHV")
            for x in (0, 1000):
                device.shapes(layout.layer(5, 0)).insert(pya.Box(x, 0, x + 500, 2000))
            top = layout.create_cell("nmos_2x2")
            for i in range(single):
                top.insert(pya.CellInstArray(device.cell_index(), pya.Trans(i * 3000, 0)))
            top.insert(pya.CellInstArray(device.cell_index(), pya.Trans(0, 5000), pya.Vector(3000, 0),
                                         pya.Vector(0, 4000), 2, 2))
            layout.write("{tmp_path}/" + file + ".gds")
    """))
    subprocess.run(["klayout", "-zz", "-r", str(script)], check=True, env=dict(os.environ, KLAYOUT_PATH=str(tmp_path)))

    assert bench_gen.check_klayout_tile(str(tmp_path / "whole.gds"), "nmos_2x2") == 8
    with pytest.raises(bench_gen.BenchError, match="holds 7 devices, expected 8"):
        bench_gen.check_klayout_tile(str(tmp_path / "short.gds"), "nmos_2x2")


def run_pcell_script(folder, names):
    defaults = bench_gen.parse_arguments(["--ammlay", "ammlay"])
    command = bench_gen.klayout_command("klayout", defaults.script, names, str(folder))
    return subprocess.run(command, env=dict(os.environ, KLAYOUT_PATH=defaults.klayout_path),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def test_pcell_script_draws_every_device(tmp_path):
    names = ["nmos_1x2", "pmos_2x1_w3p15_l0p455_nf3"]
    print(f"drawing {names} with the kit's PCells")
    result = run_pcell_script(tmp_path, names)
    print(result.stdout)

    assert result.returncode == 0
    assert bench_gen.check_klayout_tile(str(tmp_path / "nmos_1x2.gds"), "nmos_1x2") == 4
    assert bench_gen.check_klayout_tile(str(tmp_path / f"{names[1]}.gds"), names[1]) == 6

    # measure each gate, L across and W per gate along
    script = tmp_path / "gates.py"
    script.write_text(textwrap.dedent(f"""
        import pya
        for name in {names!r}:
            layout = pya.Layout()
            layout.read("{tmp_path}/" + name + ".gds")
            device = [cell for cell in layout.each_cell() if cell.name != name][0]
            poly = pya.Region(device.begin_shapes_rec(layout.layer(5, 0)))
            gates = poly & pya.Region(device.begin_shapes_rec(layout.layer(1, 0)))
            sizes = sorted((gate.bbox().width(), gate.bbox().height()) for gate in gates.each_merged())
            print("gates", name, sizes)
    """))
    measured = subprocess.run(["klayout", "-zz", "-r", str(script)], stdout=subprocess.PIPE, text=True, check=True)
    print(measured.stdout)
    assert "gates nmos_1x2 [(500, 1000), (500, 1000)]" in measured.stdout
    assert f"gates {names[1]} [(455, 1050), (455, 1050), (455, 1050)]" in measured.stdout


def test_pcell_script_refuses_a_garbled_name(tmp_path):
    result = run_pcell_script(tmp_path, ["nmos_1y2"])
    print(result.stdout)
    assert result.returncode != 0
    assert "nmos_1y2" in result.stdout


def test_complete_ammlay_tile_passes(tmp_path):
    write_ammlay_tile(tmp_path, "nmos_1x1", gds=gds_bytes([("nmos_1x1", [(1, 0)], [])]))
    bench_gen.check_ammlay_tile(str(tmp_path), "nmos_1x1")


@pytest.mark.parametrize("fault, message", [
    ({"gds": None}, "gds/nmos_1x1.gds is missing"),
    ({"gds": b""}, "gds/nmos_1x1.gds is empty"),
    ({"gds": b"GDS"}, "is not a GDS stream"),
    ({"gds": gds_bytes([("nmos_1x2", [(1, 0)], [])])}, "has no shapes in a cell nmos_1x1"),
    ({"gds": gds_bytes([("nmos_1x1", [], [])])}, "has no shapes in a cell nmos_1x1"),
    ({"netlist": None}, "netlist/nmos_1x1.spice is missing"),
    ({"lef": ""}, "lef/nmos_1x1.lef is empty"),
])
def test_broken_ammlay_tile_fails(tmp_path, fault, message):
    print(f"checking an Ammlay tile with {sorted(fault)}")
    views = {"gds": gds_bytes([("nmos_1x1", [(1, 0)], [])])}
    views.update(fault)
    write_ammlay_tile(tmp_path, "nmos_1x1", **views)
    with pytest.raises(bench_gen.BenchError, match=message):
        bench_gen.check_ammlay_tile(str(tmp_path), "nmos_1x1")


def test_check_outputs_names_every_problem(tmp_path):
    write_gds(tmp_path / "nmos_1x1.gds", klayout_tile("nmos_1x1", 2))
    with pytest.raises(bench_gen.BenchError, match="holds 2 devices.*nmos_1x2.gds is missing"):
        bench_gen.check_outputs("klayout", str(tmp_path), ["nmos_1x1", "nmos_1x2"])


def test_startup_is_subtracted_from_the_medians():
    print("summarising a hand-computed case")
    times, startup = sample_times()

    rows = {row.case.name: row for row in bench_gen.summarise(times, startup)}

    # medians 0.20 and 5.0, start-ups 0.02 and 4.0
    tiles = rows["tiles"]
    assert tiles.ammlay == pytest.approx(0.20)
    assert tiles.klayout == pytest.approx(5.0)
    assert tiles.ratio == pytest.approx(25.0)
    assert tiles.ammlay_net == pytest.approx(0.18)
    assert tiles.klayout_net == pytest.approx(1.0)
    assert tiles.net_ratio == pytest.approx(1.0 / 0.18)
    assert rows["nmos_128x128"].klayout_net == pytest.approx(1.0)
    assert rows["nmos_128x128"].ammlay_net == pytest.approx(2.18)
    assert tiles.devices == 360 and rows["nmos_64x64"].devices == 4224 and rows["nmos_128x128"].devices == 16640


def test_time_at_or_below_startup_fails():
    assert bench_gen.without_startup(4.001, 4.0) == pytest.approx(0.001)
    with pytest.raises(bench_gen.BenchError, match="not above the start-up"):
        bench_gen.without_startup(4.0, 4.0)
    with pytest.raises(bench_gen.BenchError, match="not above the start-up"):
        bench_gen.without_startup(3.9, 4.0)


def test_ratio_is_klayout_over_ammlay():
    assert bench_gen.ratio(klayout_seconds=6.0, ammlay_seconds=0.5) == pytest.approx(12.0)
    assert bench_gen.ratio(klayout_seconds=0.5, ammlay_seconds=6.0) == pytest.approx(1 / 12)
    with pytest.raises(bench_gen.BenchError):
        bench_gen.ratio(klayout_seconds=1.0, ammlay_seconds=0.0)


def scaling_rows(small, large):
    times, startup = sample_times()
    times["ammlay"]["nmos_64x64"] = [small]
    times["ammlay"]["nmos_128x128"] = [large]
    return bench_gen.summarise(times, startup)


def test_scaling_picks_the_arrays_in_either_order():
    print("picking the 64x64 and 128x128 times")
    assert bench_gen.scaling(scaling_rows(0.5, 2.0)) == (0.5, 2.0, pytest.approx(4.0), True)
    assert bench_gen.scaling(scaling_rows(2.0, 0.5)) == (2.0, 0.5, pytest.approx(0.25), True)


@pytest.mark.parametrize("small, large, met", [
    (0.5, 2.99, True),
    (0.5, 3.0, False),
    (0.25, 2.0, True),
    (0.2499, 2.0, False),
])
def test_linear_target_limits(small, large, met):
    assert bench_gen.scaling(scaling_rows(small, large))[3] is met


def test_missing_case_fails():
    rows = [row for row in scaling_rows(1.0, 2.0) if row.case.name != "nmos_64x64"]
    with pytest.raises(bench_gen.BenchError, match="no case nmos_64x64"):
        bench_gen.scaling(rows)


@pytest.mark.parametrize("klayout_tiles, met", [(6.5, True), (6.49, False)])
def test_goal_on_tiles_without_startup(tmp_path, klayout_tiles, met):
    print(f"judging the goal with KLayout at {klayout_tiles} s")
    times, startup = sample_times()
    startup["ammlay"] = [0.0625]
    times["ammlay"]["tiles"] = [0.3125]
    times["klayout"]["tiles"] = [klayout_tiles]
    path = tmp_path / "bench-gen.md"

    goal, linear = bench_gen.write_report(str(path), bench_gen.summarise(times, startup), startup, sample_run())

    assert goal is met
    verdict = "This run met the goal" if met else "This run did not meet the goal"
    assert verdict in path.read_text()


def test_report_shows_every_figure(tmp_path):
    times, startup = sample_times()
    path = tmp_path / "doc" / "bench-gen.md"

    goal, linear = bench_gen.write_report(str(path), bench_gen.summarise(times, startup), startup, sample_run())

    text = path.read_text()
    print(text)
    assert text.startswith("<!-- Generated by ammlay/benches/bench_gen.py.")
    assert "| 32 tiles (nmos_1x1 to pmos_4x4) | 360 | 0.200 | 5.000 | 25.0 | 0.180 | 1.000 | 5.6 |" in text
    assert "| nmos_128x128 | 16640 | 2.200 | 5.000 | 2.3 | 2.180 | 1.000 | 0.5 |" in text
    assert "| Ammlay | `ammlay help` | 0.020 |" in text
    assert "| KLayout | `klayout -zz -r empty.py` | 4.000 |" in text
    assert "| nmos_64x64 | 1.100 |" in text and "| nmos_128x128 | 2.200 |" in text
    assert "took 2.0 times as long for nmos_128x128, so it met the target" in text
    assert "This run did not meet the goal, at 5.6 times." in text
    assert "Thu Jan  1 00:00:00 UTC 1970" in text and "8 cores" in text and "could use all of them" in text
    assert "median wall time of 5 runs" in text
    assert "the same 32" not in text
    assert not goal and linear


def test_shown_paths_name_no_host_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    assert bench_gen.shown(str(tmp_path / "kit" / "ihp-sg13g2" / "libs.tech")) == "$PDK_ROOT/ihp-sg13g2/libs.tech"
    assert bench_gen.shown(os.path.join(bench_gen.REPOSITORY, "target", "ammlay")) == "target/ammlay"
    assert bench_gen.shown(str(tmp_path / "bin" / "klayout")) == "klayout"


@pytest.fixture
def steady_clock(monkeypatch):
    # run every fake program but give it a fixed time, so no test rests on the clock
    real = bench_gen.run_command

    def timed(label, command, environment):
        real(label, command, environment)
        return 0.5 if "empty" in label else 1.5

    monkeypatch.setattr(bench_gen, "run_command", timed)


def run_main(tmp_path, ammlay, klayout):
    report = tmp_path / "bench-gen.md"
    code = bench_gen.main(["--ammlay", ammlay, "--klayout", klayout, "--klayout-path", str(tmp_path / "pdk" / "kit"),
                           "--report", str(report), "--scratch", str(tmp_path)])
    return code, report


def test_run_writes_report(steady_clock, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    code, report = run_main(tmp_path, fake_ammlay(tmp_path), fake_klayout(tmp_path))

    output = capsys.readouterr().out
    print(output)
    assert code == 0
    assert output.count("tiles checked") == 2 * 3 * bench_gen.RUNS
    assert output.count("empty run") == 2 * bench_gen.RUNS
    text = report.read_text()
    assert "| nmos_128x128 | 16640 | 1.500 | 1.500 | 1.0 | 1.000 | 1.000 | 1.0 |" in text
    assert "| Ammlay | `ammlay help` | 0.500 |" in text
    assert "KLAYOUT_PATH=$PDK_ROOT/kit klayout -zz -rd out=OUT -rd names=NAMES" in text
    assert str(tmp_path) not in text


def test_run_fails_on_missing_device(steady_clock, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench_gen, "RUNS", 1)
    code, report = run_main(tmp_path, fake_ammlay(tmp_path), fake_klayout(tmp_path, drop="pmos_3x2"))

    assert code == 1
    assert "pmos_3x2 holds 11 devices, expected 12" in capsys.readouterr().out
    assert not report.exists()


def test_run_fails_on_garbled_ammlay_tile(steady_clock, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench_gen, "RUNS", 1)
    code, report = run_main(tmp_path, fake_ammlay(tmp_path, garble="nmos_64x64"), fake_klayout(tmp_path))

    assert code == 1
    assert "nmos_64x64.gds is not a GDS stream" in capsys.readouterr().out
    assert not report.exists()


def test_run_fails_on_failed_empty_run(steady_clock, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench_gen, "RUNS", 1)
    code, report = run_main(tmp_path, fake_ammlay(tmp_path), fake_klayout(tmp_path, empty_code=3))

    assert code == 1
    assert "klayout empty run 1 exited with 3" in capsys.readouterr().out
    assert not report.exists()


def test_run_fails_without_ammlay(tmp_path, capsys):
    code, report = run_main(tmp_path, str(tmp_path / "none"), fake_klayout(tmp_path))
    assert code == 1
    assert "no ammlay binary" in capsys.readouterr().out


def test_leaves_no_tiles_behind(steady_clock, tmp_path, monkeypatch):
    monkeypatch.setattr(bench_gen, "RUNS", 1)
    programs = tmp_path / "programs"
    programs.mkdir()
    scratch = tmp_path / "scratch"
    scratch.mkdir()
    code = bench_gen.main(["--ammlay", fake_ammlay(programs), "--klayout", fake_klayout(programs),
                           "--report", str(tmp_path / "bench-gen.md"), "--scratch", str(scratch)])
    assert code == 0
    assert os.listdir(scratch) == []
    shutil.rmtree(programs)
