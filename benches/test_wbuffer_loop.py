"""Tests of the W buffer loop opening"""

import os
import pathlib
import re
import subprocess
import sys

import pytest

import wbuffer_loop as loop
from conveyor_figures import FigureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
PORTS = "VDD VSS ZN OUT IBIAS"

FLAT = f"""* flat
.subckt wbuffer {PORTS}
XT T IBIAS VSS VSS sg13_hv_nmos w=10u l=2u
XIN DA ZN T VSS sg13_hv_nmos w=10u l=1.5u
XFB DB OUT T VSS sg13_hv_nmos w=10u
+ l=1.5u ng=2
XMA DA DA VDD VDD sg13_hv_pmos w=5u l=1u
XMB DB DA VDD VDD sg13_hv_pmos w=5u l=1u
XON VDD DB OUT VSS sg13_hv_nmos w=10u l=0.45u ng=30
XOP VSS GP OUT OUT sg13_hv_pmos w=10u l=0.45u ng=45
XCF ZN DB cap_cmim w=30u l=30u
.ends wbuffer
"""


def opened_line(definitions, name):
    return next(line for line in definitions.splitlines() if line.split()[:1] == [name])


# finding the feedback device

def test_opens_the_one_gate_on_out_of_a_flat_cell():
    definitions, name, drain = loop.open_feedback(FLAT)
    print(definitions)
    assert (name, drain) == ("XFB", "DB")
    assert definitions.startswith(f".subckt wbuffer_open {PORTS} GATE_FB\n")
    assert opened_line(definitions, "XFB") == "XFB DB GATE_FB T VSS sg13_hv_nmos w=10u l=1.5u ng=2"
    assert definitions.rstrip().endswith(".ends wbuffer_open")

    # the followers and the well on OUT are left alone
    assert opened_line(definitions, "XON") == "XON VDD DB OUT VSS sg13_hv_nmos w=10u l=0.45u ng=30"
    assert opened_line(definitions, "XOP") == "XOP VSS GP OUT OUT sg13_hv_pmos w=10u l=0.45u ng=45"


@pytest.mark.parametrize("rail", ["VDD", "VSS", "vdd__3"])
def test_leaves_a_gate_on_out_with_its_drain_on_a_rail(rail):
    text = FLAT.replace(".ends wbuffer", f"XS {rail} OUT S1 VSS sg13_hv_nmos w=1u l=1u\n.ends wbuffer")
    definitions, name, _ = loop.open_feedback(text)
    assert name == "XFB"
    assert opened_line(definitions, "XS").split()[2] == "OUT"


def test_finds_the_device_by_its_connections_wherever_it_stands():
    lines = FLAT.splitlines()
    feedback = lines[4:6]
    moved = "\n".join([*lines[:4], *lines[6:-2], *feedback, *lines[-2:]]) + "\n"
    definitions, name, _ = loop.open_feedback(moved.replace("XFB ", "XANY "))
    assert name == "XANY"
    assert "XANY DB GATE_FB T VSS" in definitions


def test_opens_an_extracted_netlist_with_m_lines_and_net_pieces():
    text = FLAT.replace("XFB DB OUT T VSS sg13_hv_nmos", "M7 DB OUT__4 T VSS sg13_hv_nmos")
    text = text.replace("XON VDD DB OUT VSS", "XON VDD__2 DB OUT__1 VSS")
    definitions, name, drain = loop.open_feedback(text)
    assert (name, drain) == ("M7", "DB")
    assert "M7 DB GATE_FB T VSS" in definitions


def test_opens_a_linear_controlled_source():
    text = FLAT.replace("XFB DB OUT T VSS sg13_hv_nmos w=10u\n+ l=1.5u ng=2", "GFB T DB ZN OUT 1m")
    definitions, name, drain = loop.open_feedback(text)
    assert (name, drain) == ("GFB", "DB")
    assert "GFB T DB ZN GATE_FB 1m" in definitions


def test_refuses_two_feedback_devices():
    text = FLAT.replace("XON VDD DB", "XFB2 DC OUT T VSS sg13_hv_nmos w=10u l=1.5u\nXON VDD DB")
    with pytest.raises(FigureError, match=r"2 devices .*\(XFB, XFB2\), not exactly one"):
        loop.open_feedback(text)


def test_refuses_a_cell_with_no_feedback_device():
    text = FLAT.replace("XFB DB OUT T", "XFB DB ZN T")
    with pytest.raises(FigureError, match=r"0 devices .*\(none\)"):
        loop.open_feedback(text)


def test_refuses_a_feedback_gate_inside_a_subcircuit():
    text = """* nested
.subckt pair INP INM D1 D2 T VSS
XA D1 INP T VSS sg13_hv_nmos w=10u l=1.5u
XB D2 INM T VSS sg13_hv_nmos w=10u l=1.5u
.ends pair
.subckt wbuffer VDD VSS ZN OUT IBIAS
XP ZN OUT DA DB T VSS pair
XON VDD DB OUT VSS sg13_hv_nmos w=10u l=0.45u
.ends wbuffer
"""
    with pytest.raises(FigureError, match="inside XP"):
        loop.open_feedback(text)


def test_passes_a_subcircuit_on_out_with_no_gate_there():
    text = FLAT.replace(".ends wbuffer", "XG OUT VSS guard\n.ends wbuffer") + ".subckt guard A B\nXC A B cap_cmim w=5u l=5u\n.ends guard\n"
    _, name, _ = loop.open_feedback(text)
    assert name == "XFB"


def test_refuses_a_behavioural_source_on_out():
    text = FLAT.replace(".ends wbuffer", "B1 N5 0 v=2*v(out)\n.ends wbuffer")
    with pytest.raises(FigureError, match="B1 senses OUT"):
        loop.open_feedback(text)


def test_refuses_a_missing_cell_or_port():
    with pytest.raises(FigureError, match="no subcircuit wbuffer"):
        loop.open_feedback(FLAT.replace("wbuffer", "other"))
    with pytest.raises(FigureError, match="no port OUT"):
        loop.open_feedback(FLAT.replace(" ZN OUT IBIAS", " ZN OUTP IBIAS", 1))


def test_refuses_a_port_name_already_in_use():
    with pytest.raises(FigureError, match="already has a net GATE_FB"):
        loop.open_feedback(FLAT.replace("XT T IBIAS", "XT GATE_FB IBIAS"))


@pytest.mark.parametrize("text, complaint", [
    ("", "no subcircuit"),
    (".subckt wbuffer VDD VSS ZN OUT IBIAS\nXFB DB OUT T VSS sg13_hv_nmos\n", "no .ends"),
    (".ends wbuffer\n", "no .subckt"),
])
def test_refuses_a_garbled_netlist(text, complaint):
    with pytest.raises(FigureError, match=complaint):
        loop.open_feedback(text)


def test_finds_the_feedback_device_of_the_template():
    template = (ROOT / "sizing" / "templates" / "wbuffer.spice").read_text()
    text = re.sub(r"\$\{\w+\}", "w=1u l=1u", template)
    definitions, name, drain = loop.open_feedback(text)
    print(f"the template's feedback device is {name}, drain {drain}")
    assert opened_line(definitions, name).split()[2] == "GATE_FB"
    assert definitions.count("GATE_FB") == 2


# the command

def test_command_needs_its_folder_and_files():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, loop.__file__], capture_output=True, text=True, env=environment)
    print(done.stderr.strip())
    assert done.returncode == 2
    assert " = " not in done.stdout


def test_command_fails_on_a_missing_netlist(tmp_path):
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(tmp_path / "none.spice"), "SIGNOFF_HEADER": str(tmp_path / "header.spice")}
    done = subprocess.run([sys.executable, loop.__file__], capture_output=True, text=True, env=os.environ | environment)
    print(done.stderr.strip())
    assert done.returncode == 1
    assert "phase_margin_deg" not in done.stdout
