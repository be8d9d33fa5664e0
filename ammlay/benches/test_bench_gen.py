# Generator benchmark tests

import os
import sys
import textwrap

import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import bench_gen  # noqa: E402


def write_tiles(folder, names, content=b"GDS"):
    for name in names:
        with open(os.path.join(folder, f"{name}.gds"), "wb") as tile:
            tile.write(content)


def fake_program(folder, name, body):
    path = os.path.join(folder, name)
    with open(path, "w") as program:
        program.write(f"#!{sys.executable}\n" + textwrap.dedent(body))
    os.chmod(path, 0o755)
    return path


FAKE_AMMLAY = """
    import os, sys
    folder = os.path.join(sys.argv[sys.argv.index("--out") + 1], "gds")
    os.makedirs(folder)
    for name in sys.argv[2:sys.argv.index("--out")]:
        open(os.path.join(folder, name + ".gds"), "w").write("GDS")
"""


def fake_klayout(folder, kinds):
    return fake_program(folder, "klayout", f"""
        import os, sys
        folder = sys.argv[sys.argv.index("-rd") + 1].split("=", 1)[1]
        for kind in {kinds!r}:
            for rows in range(1, 5):
                for columns in range(1, 5):
                    open(os.path.join(folder, f"{{kind}}_{{rows}}x{{columns}}.gds"), "w").write("GDS")
    """)


def test_all_tiles_pass(tmp_path):
    write_tiles(tmp_path, bench_gen.TILES)
    bench_gen.check_outputs(tmp_path, bench_gen.TILES)


def test_missing_tile_fails(tmp_path):
    write_tiles(tmp_path, bench_gen.TILES[1:])
    with pytest.raises(bench_gen.BenchError, match="nmos_1x1.gds is missing"):
        bench_gen.check_outputs(tmp_path, bench_gen.TILES)


def test_empty_tile_fails(tmp_path):
    write_tiles(tmp_path, bench_gen.TILES)
    write_tiles(tmp_path, ["pmos_4x4"], content=b"")
    with pytest.raises(bench_gen.BenchError, match="pmos_4x4.gds is empty"):
        bench_gen.check_outputs(tmp_path, bench_gen.TILES)


def test_ratio_is_klayout_over_ammlay():
    assert bench_gen.ratio(klayout_seconds=6.0, ammlay_seconds=0.5) == pytest.approx(12.0)
    assert bench_gen.ratio(klayout_seconds=0.5, ammlay_seconds=6.0) == pytest.approx(1 / 12)


def test_report_met_goal(tmp_path):
    path = tmp_path / "doc" / "bench-gen.md"
    commands = {"ammlay": "ammlay build nmos_1x1 --out OUT", "klayout": "klayout -zz -r pcell_tiles.py"}

    factor, met = bench_gen.write_report(str(path), [0.2, 0.1, 0.3], [3.0, 2.0, 9.0], "Thu Jan  1 00:00:00 UTC 1970",
                                         8, 0, commands)

    text = path.read_text()
    print(text)
    assert factor == pytest.approx(15.0)
    assert met
    assert "| Ammlay | 0.200 | 3 |" in text
    assert "| KLayout PCells | 3.000 | 3 |" in text
    assert "KLayout took 15.0 times as long as Ammlay." in text
    assert "at least 10 times faster" in text
    assert "This run met the goal." in text
    assert "Thu Jan  1 00:00:00 UTC 1970" in text
    assert "8 cores" in text and "pinned to core 0" in text
    assert commands["ammlay"] in text and commands["klayout"] in text


def test_report_missed_goal(tmp_path):
    path = tmp_path / "bench-gen.md"
    commands = {"ammlay": "ammlay", "klayout": "klayout"}

    factor, met = bench_gen.write_report(str(path), [4.0], [1.0], "today", 2, None, commands)

    text = path.read_text()
    assert factor == pytest.approx(0.25)
    assert not met
    assert "KLayout took 0.2 times as long as Ammlay." in text
    assert "This run did not meet the goal." in text
    assert "could use all of them" in text


def test_run_fails_on_missing_tile(tmp_path, capsys):
    ammlay = fake_program(tmp_path, "ammlay", FAKE_AMMLAY)
    klayout = fake_klayout(tmp_path, ("nmos",))
    report = tmp_path / "bench-gen.md"

    code = bench_gen.main(["--ammlay", ammlay, "--klayout", klayout, "--repeat", "2",
                           "--report", str(report), "--scratch", str(tmp_path)])

    assert code == 1
    assert "pmos_1x1.gds is missing" in capsys.readouterr().out
    assert not report.exists()


def test_run_writes_report(tmp_path):
    ammlay = fake_program(tmp_path, "ammlay", FAKE_AMMLAY)
    klayout = fake_klayout(tmp_path, ("nmos", "pmos"))
    report = tmp_path / "bench-gen.md"

    code = bench_gen.main(["--ammlay", ammlay, "--klayout", klayout, "--repeat", "1",
                           "--report", str(report), "--scratch", str(tmp_path)])

    assert code == 0
    assert "| KLayout PCells |" in report.read_text()
