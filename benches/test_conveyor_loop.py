"""Tests of the conveyor loop opening and phase margin"""

import cmath
import math

import pytest

import conveyor_loop as loop
from conveyor_figures import FigureError

PORTS = "Y1 Y2 Y3 XP XN ZP ZN AGND VDD VSS IBIAS"


def sweep(start, stop, per_decade):
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def two_poles(frequencies, gain, first, second):
    return [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies]


# phase margin

def test_margin_of_a_two_pole_loop_matches_the_hand_value():
    frequencies = sweep(1, 1e10, 40)
    ratios = two_poles(frequencies, 1000, 1e3, 1e6)

    # closed form: x = f^2 solves (1 + x/p1^2)(1 + x/p2^2) = 1000^2
    a, b, c = 1 / (1e3 * 1e6) ** 2, 1 / 1e3 ** 2 + 1 / 1e6 ** 2, 1 - 1000 ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e6))

    margin, found = loop.phase_margin(frequencies, ratios)
    print(f"margin {margin:.3f} against {expected:.3f}, crossing {found:.4g} Hz against {crossing:.4g} Hz")
    assert margin == pytest.approx(expected, abs=0.2)
    assert found == pytest.approx(crossing, rel=0.01)


def test_margin_of_a_three_pole_loop_goes_below_zero():
    frequencies = sweep(1, 1e10, 40)
    ratios = [ratio / (1 + 1j * f / 1e6) for f, ratio in zip(frequencies, two_poles(frequencies, 10000, 1e3, 1e6))]
    margin, _ = loop.phase_margin(frequencies, ratios)
    assert margin < 0


def test_margin_unwraps_past_minus_180_degrees():
    frequencies = [1, 10, 100, 1000]
    ratios = [cmath.rect(10, 0), cmath.rect(5, math.radians(-170)), cmath.rect(2, math.radians(-190)), cmath.rect(0.5, math.radians(-200))]
    margin, _ = loop.phase_margin(frequencies, ratios)
    assert -20 < margin < -10


def test_margin_refuses_a_loop_that_never_falls_below_unity():
    frequencies = sweep(1, 1e5, 10)
    with pytest.raises(FigureError, match="never falls"):
        loop.phase_margin(frequencies, two_poles(frequencies, 1000, 1e3, 1e9))


def test_margin_refuses_a_loop_below_unity_from_the_start():
    frequencies = sweep(1, 1e6, 10)
    with pytest.raises(FigureError, match="below unity"):
        loop.phase_margin(frequencies, two_poles(frequencies, 0.99, 1e3, 1e6))


def test_margin_takes_a_loop_just_above_unity_at_the_start():
    frequencies = sweep(1, 1e6, 10)
    margin, _ = loop.phase_margin(frequencies, two_poles(frequencies, 1.01, 1e3, 1e6))
    assert margin > 170


def test_margin_refuses_a_second_crossing():
    frequencies = sweep(1, 1e9, 20)
    ratios = two_poles(frequencies, 1000, 1e3, 1e9)

    # a resonance lifts the ratio from 0.01 to 3 near 100 MHz
    ratios = [ratio * (1 + 300 * math.exp(-(math.log10(f / 1e8) / 0.1) ** 2)) for f, ratio in zip(frequencies, ratios)]
    with pytest.raises(FigureError, match="3 times"):
        loop.phase_margin(frequencies, ratios)


def test_margin_refuses_positive_feedback():
    frequencies = sweep(1, 1e9, 20)
    ratios = [-ratio for ratio in two_poles(frequencies, 1000, 1e3, 1e6)]
    with pytest.raises(FigureError, match="not negative feedback"):
        loop.phase_margin(frequencies, ratios)


def test_margin_takes_a_low_phase_just_under_90_degrees():
    frequencies = [1, 10, 100]
    ratios = [cmath.rect(10, math.radians(-89.9)), cmath.rect(2, math.radians(-100)), cmath.rect(0.5, math.radians(-110))]
    margin, _ = loop.phase_margin(frequencies, ratios)
    assert 70 < margin < 80


@pytest.mark.parametrize("ratios", [[], [1 + 0j], [2 + 0j, 0j, 0.5 + 0j]])
def test_margin_refuses_short_or_empty_data(ratios):
    with pytest.raises(FigureError):
        loop.phase_margin([1, 10, 100][:len(ratios)] or [1], ratios)


@pytest.mark.parametrize("worse", ["t_xp_22k", "t_xn_270"])
def test_figures_take_the_smallest_margin_in_either_order(worse):
    frequencies = sweep(1, 1e10, 40)
    loops = {name: two_poles(frequencies, 1000, 1e3, 1e6 if name == worse else 1e7) for name in loop.LOOPS}
    found = loop.loop_figures(frequencies, loops)
    assert found["phase_margin_deg"] == found[f"phase_margin_{worse.removeprefix('t_')}_deg"]
    assert found["phase_margin_deg"] < min(value for name, value in found.items() if name.startswith("phase_margin_x") and worse[2:] not in name)


def test_figures_name_the_loop_that_failed():
    frequencies = sweep(1, 1e5, 10)
    loops = {name: two_poles(frequencies, 1000, 1e3, 1e3) for name in loop.LOOPS}
    loops["t_xn_3k"] = two_poles(frequencies, 1000, 1e3, 1e9)
    with pytest.raises(FigureError, match="t_xn_3k"):
        loop.loop_figures(frequencies, loops)


# opening the gates

FLAT = f"""* flat
.subckt conveyor {PORTS}
X1 N1 XP S1 VSS sg13_hv_nmos w=10u l=1u
X2 N2 XN S2 VSS sg13_hv_nmos w=10u l=1u
X3 XP G3 VDD VDD sg13_hv_pmos w=10u
+ l=0.45u
X4 XP CP cap_cmim w=10u l=10u
.ends conveyor
"""

NESTED = f"""* nested
.subckt half P3 M3 X Z VDD VSS
XA3 FA P3 SA3 VSS sg13_hv_nmos w=100u l=1u
XB3 FB M3 SB3 VSS sg13_hv_nmos w=100u l=1u
XO X GP VDD VDD sg13_hv_pmos w=19.2u l=0.45u
XC X CP cap_cmim w=10u l=10u
.ends half
.subckt conveyor {PORTS}
XLP AGND XP XP ZP VDD VSS half
XLN AGND XN XN ZN VDD VSS half
.ends conveyor
"""


def test_opens_the_gates_of_a_flat_cell():
    definitions, opened = loop.open_gates(FLAT)
    print(definitions)
    assert opened == [("XP", "X1"), ("XN", "X2")]
    assert f".subckt conveyor_open {PORTS} GATE_XP GATE_XN" in definitions
    assert "X1 N1 GATE_XP S1 VSS sg13_hv_nmos w=10u l=1u" in definitions
    assert "X3 XP G3 VDD VDD sg13_hv_pmos w=10u l=0.45u" in definitions
    assert "X4 XP CP cap_cmim" in definitions


def test_opens_the_gates_inside_a_subcircuit_used_twice():
    definitions, opened = loop.open_gates(NESTED)
    print(definitions)
    assert opened == [("XP", "XLP.XB3"), ("XN", "XLN.XB3")]
    assert definitions.count(".subckt half_open_1 P3 M3 X Z VDD VSS GATE_M3") == 1
    assert "XB3 FB GATE_M3 SB3 VSS" in definitions
    assert "XO X GP VDD VDD" in definitions
    assert "XLP AGND XP XP ZP VDD VSS GATE_XP half_open_1" in definitions
    assert "XLN AGND XN XN ZN VDD VSS GATE_XN half_open_1" in definitions


def test_opens_gates_on_pieces_of_an_extracted_net():
    text = FLAT.replace("X1 N1 XP S1", "X1 N1 XP__4 S1").replace("X2 N2 XN S2", "X2 N2 XN__12 S2")
    definitions, opened = loop.open_gates(text)
    assert opened == [("XP", "X1"), ("XN", "X2")]
    assert "X1 N1 GATE_XP S1" in definitions


def test_opens_m_lines_and_linear_controlled_sources():
    text = FLAT.replace("X1 N1 XP S1 VSS sg13_hv_nmos w=10u l=1u", "M1 N1 XP S1 VSS nmos w=10u l=1u")
    text = text.replace("X2 N2 XN S2 VSS sg13_hv_nmos w=10u l=1u", "G2 AGND N2 AGND XN 1m")
    definitions, opened = loop.open_gates(text)
    assert opened == [("XP", "M1"), ("XN", "G2")]
    assert "G2 AGND N2 AGND GATE_XN 1m" in definitions


def test_refuses_a_cell_with_no_gate_on_x():
    text = FLAT.replace("X2 N2 XN S2", "X2 N2 G2 S2")
    with pytest.raises(FigureError, match="no gate in conveyor is on XN"):
        loop.open_gates(text)


def test_refuses_a_behavioural_sense_of_x():
    text = FLAT.replace(".ends conveyor", "B1 N5 0 v=2*v(xp)\n.ends conveyor")
    with pytest.raises(FigureError, match="cannot be opened"):
        loop.open_gates(text)


def test_refuses_a_missing_cell_or_port():
    with pytest.raises(FigureError, match="no subcircuit conveyor"):
        loop.open_gates(FLAT.replace("conveyor", "other"))
    with pytest.raises(FigureError, match="no port XN"):
        loop.open_gates(FLAT.replace(" XN ZP", " XM ZP", 1))


@pytest.mark.parametrize("text, complaint", [
    (".subckt conveyor A\n.subckt inner B\n.ends inner\n.ends conveyor\n", "holds another"),
    (".subckt conveyor A\nX1 A B C D sg13_hv_nmos\n", "no .ends"),
    (".ends conveyor\n", "no .subckt"),
])
def test_refuses_a_garbled_netlist(text, complaint):
    with pytest.raises(FigureError, match=complaint):
        loop.open_gates(text)


def test_refuses_a_port_name_already_in_use():
    text = FLAT.replace("X3 XP G3", "X3 XP GATE_XP")
    with pytest.raises(FigureError, match="already has a net GATE_XP"):
        loop.open_gates(text)
