"""Tests of the CI's acceptance of a block open on its layout"""

import json
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.fixture
def check(tmp_path):
    """The report check of .ci/run, as a script of its own."""
    text = (ROOT / ".ci" / "run").read_text()
    found = re.search(r"<<'REPORT'\n(.*?)\nREPORT\n", text, re.S)
    assert found, ".ci/run holds no report check"
    script = tmp_path / "open_on_layout.py"
    script.write_text(found[1])

    def run(report):
        path = tmp_path / "report.json"
        if report is not None:
            path.write_text(report if isinstance(report, str) else json.dumps(report))
        done = subprocess.run([sys.executable, str(script), str(path)], capture_output=True, text=True)
        print(done.stdout.strip())
        return done.returncode

    return run


def item(name, status, text="", pending=None):
    found = {"name": name, "status": status, "text": text}
    if pending:
        found["pending"] = pending
    return found


def report(*items, verdict="OPEN", others=None):
    checks = {"lock": {"status": "pass", "items": [item("files", "pass")]}, "spec": {"status": "open", "items": list(items)}}
    return {"verdict": verdict, "checks": checks | (others or {})}


LAYOUT = item("rx_6mhz", "fail", "conveyor has no layout yet; met on the schematic", "no layout yet")
SCHEMATIC = item("rx_6mhz/schematic", "pass", "20 ohm (at most 50)")


def test_accepts_pending_layout_items_with_schematic_passing(check):
    assert check(report(LAYOUT, SCHEMATIC, item("corners", "pass"))) == 0


def test_accepts_a_pending_drc_item(check):
    drc = {"drc": {"status": "open", "items": [item("conveyor", "fail", "3 errors", "no layout yet")]}}
    assert check(report(LAYOUT, SCHEMATIC, others=drc)) == 0


@pytest.mark.parametrize("status", ["fail", "error"])
def test_refuses_a_schematic_item_that_does_not_pass(check, status):
    failed = item("gain_dc/schematic", status, "1.2 % (at most 1)", "listed by mistake")
    assert check(report(LAYOUT, SCHEMATIC, failed)) == 1


def test_refuses_a_layout_item_that_is_not_pending(check):
    assert check(report(item("rx_6mhz", "fail", "conveyor has no layout yet; met on the schematic"), SCHEMATIC)) == 1


def test_refuses_a_pending_item_that_is_not_on_the_layout(check):
    assert check(report(LAYOUT, SCHEMATIC, item("corners", "fail", "the [[corner]] entries need ss", "not yet"))) == 1


def test_refuses_another_verdict(check):
    assert check(report(LAYOUT, SCHEMATIC, verdict="FAIL")) == 1


def test_refuses_a_report_with_no_schematic_item(check):
    assert check(report(LAYOUT)) == 1


@pytest.mark.parametrize("text", [None, "", "{", '{"verdict": "OPEN"}'])
def test_refuses_a_missing_or_garbled_report(check, text):
    assert check(text) == 1
