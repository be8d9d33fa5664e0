"""Tests of the sizing check"""

import dataclasses
import math

import pytest
from test_design import synthetic_design
from test_writer import RUN, synthetic_results

import sizing.__main__ as command
from sizing import writer

ROW = "ammlay:sizing:equation3"


@pytest.fixture(scope="module")
def design():
    return synthetic_design()


@pytest.fixture
def folders(tmp_path, design):
    committed, fresh = tmp_path / "committed", tmp_path / "fresh"
    results = synthetic_results(design)
    writer.write(design, results, committed, RUN)
    writer.write(design, results, fresh, dict(RUN, date="2026-02-03"))
    return committed, fresh


def test_unchanged_files_are_met(folders):
    print("check: committed files equal to a fresh run")
    committed, fresh = folders
    for relative in (writer.SIZES, writer.CELL, writer.POLE_CORE_CELL):
        assert command.compare(committed, fresh, relative).status == "met"
    assert command.compare(committed, fresh, writer.DOC, ignoring=command.RUN_LINE).status == "met"


def test_changed_w_fails(folders):
    print("check: a committed W of 11.5 um against 11 um")
    committed, fresh = folders
    path = committed / writer.SIZES
    path.write_text(path.read_text().replace("w_um = 11.0", "w_um = 11.5"))
    item = command.compare(committed, fresh, writer.SIZES)
    assert item.failed
    assert "w_um = 11.5" in item.text and "line 6" in item.text


def test_changed_cell_missing_file_and_extra_line_fail(folders):
    print("check: an edited cell, a missing sizes file and an extra doc line")
    committed, fresh = folders
    path = committed / writer.CELL
    path.write_text(path.read_text().replace("ng=2", "ng=4"))
    assert command.compare(committed, fresh, writer.CELL).failed
    doc = committed / writer.DOC
    doc.write_text(doc.read_text() + "one more line\n")
    assert command.compare(committed, fresh, writer.DOC, ignoring=command.RUN_LINE).failed
    (committed / writer.SIZES).unlink()
    item = command.compare(committed, fresh, writer.SIZES)
    assert item.failed and "missing" in item.text


def test_changed_pole_core_fails(folders, design):
    print("check: a pole core with one unit less, one of another side and a missing file")
    committed, fresh = folders
    path = committed / writer.POLE_CORE_CELL
    original = path.read_text()
    path.write_text(original.replace("XC16 ZN IN cap_cmim w=20.36u l=20.36u\n", ""))
    item = command.compare(committed, fresh, writer.POLE_CORE_CELL)
    assert item.failed and "cells/pole_core.spice would change" in item.text
    path.write_text(original.replace("XC7 ZN IN cap_cmim w=20.36u", "XC7 ZN IN cap_cmim w=20.4u"))
    assert command.compare(committed, fresh, writer.POLE_CORE_CELL).failed
    path.unlink()
    assert command.compare(committed, fresh, writer.POLE_CORE_CELL).failed

    # the whole verdict fails on it
    items = command.verdicts(design, synthetic_results(design), committed, fresh, set())
    failures = [item.text for item in items if item.failed]
    assert failures == ["cells/pole_core.spice is missing; run make sizing"]


def test_doc_differs_only_in_its_run_line(folders):
    print("check: a doc that differs in its date alone, and one with an edited figure")
    committed, fresh = folders
    assert (committed / writer.DOC).read_text() != (fresh / writer.DOC).read_text()
    assert not command.compare(committed, fresh, writer.DOC, ignoring=command.RUN_LINE).failed
    doc = committed / writer.DOC
    doc.write_text(doc.read_text().replace("| 10 | 6667 |", "| 10 | 6668 |"))
    assert command.compare(committed, fresh, writer.DOC, ignoring=command.RUN_LINE).failed


def test_pending_rows_of_the_project_and_a_missing_file(tmp_path):
    print("check: reading signoff/pending")
    committed = (command.ROOT / "signoff" / "pending").read_text().splitlines()
    first = next(line.split()[0] for line in committed if line.strip() and not line.startswith("#"))
    assert first in command.pending_rows()
    path = tmp_path / "pending"
    path.write_text(f"# comment\n\n{ROW}   the agreement is open\nammlay:other   text\n")
    assert command.pending_rows(path) == {ROW, "ammlay:other"}
    with pytest.raises(FileNotFoundError):
        command.pending_rows(tmp_path / "none")


def test_equation_pending_logic():
    print("check: equation (3) met or unmet, listed or not")
    unmet = ("minimax", 10.01, {})
    met = ("minimax", 10.0, {})
    assert command.equation_item(unmet, {ROW}).status == "unmet"
    assert not command.equation_item(unmet, {ROW}).failed
    assert command.equation_item(unmet, {"ammlay:sizing"}).failed
    assert command.equation_item(met, {ROW}).failed
    assert command.equation_item(met, set()).status == "met"
    assert command.equation_item(unmet).status == "unmet"


def test_f0_agreement_just_past_10_percent(design):
    print("check: f0 at +9.99 %, +10.01 % and -10.01 % from 2/(2 pi R_M C)")
    for error, failed in ((9.99, False), (10.01, True), (-10.01, True)):
        items = command.f0_items(synthetic_results(design, error))
        assert len(items) == 21
        assert all(item.failed == failed for item in items)


def test_margins_and_inversion_just_past_their_limits(design):
    print("check: f0 just past 6.9 MHz and 3.8 MHz, and zero overdrive")
    assert not any(item.failed for item in command.margin_items(design))
    changed = dataclasses.replace(design, rows=dict(design.rows))

    # VDD f0 just under 6.9 MHz at one corner
    row = design.rows["ss_hot"]
    r_top = 2 / (2 * math.pi * 6.9e6 * row.c_f) * 1.0001
    changed.rows["ss_hot"] = dataclasses.replace(row, r_m=dict(row.r_m, vdd=r_top))
    failed = [item.text for item in command.margin_items(changed) if item.failed]
    assert len(failed) == 1 and failed[0].startswith("B1_high margin at ss_hot")

    # VC_MIN f0 just over 3.8 MHz and no overdrive at another
    row = design.rows["ff_hot_low"]
    r_bottom = 2 / (2 * math.pi * 3.8e6 * row.c_f) * 0.9999
    changed.rows["ff_hot_low"] = dataclasses.replace(row, r_m=dict(row.r_m, vc_min=r_bottom), overdrive=0.0)
    failed = [item.text for item in command.margin_items(changed) if item.failed]
    assert len(failed) == 3
    assert any(text.startswith("B1_low margin at ff_hot_low") for text in failed)
    assert any(text.startswith("inversion at ff_hot_low") for text in failed)


def test_verdicts_and_exit_status(folders, design, capsys):
    print("check: the whole verdict on made-up data, then with a changed W")
    committed, fresh = folders
    results = synthetic_results(design)
    items = command.verdicts(design, results, committed, fresh, set())
    assert command.report(items, "check") == 0
    path = committed / writer.SIZES
    path.write_text(path.read_text().replace("w_um = 11.0", "w_um = 33.0"))
    items = command.verdicts(design, results, committed, fresh, {ROW})
    assert command.report(items, "check") == 1
    lines = capsys.readouterr().out.splitlines()
    failures = [line for line in lines if line.startswith("FAIL")]
    assert len(failures) == 2
    assert "sizing/sizes.toml would change" in failures[0]
    assert "signoff/pending still lists" in failures[1]
    assert lines[-1].startswith("sizing check: FAIL")


def test_check_without_ngspice_fails(monkeypatch, capsys):
    print("check: no ngspice on PATH")
    monkeypatch.setenv("PATH", "")
    assert command.main(["check"]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().out
