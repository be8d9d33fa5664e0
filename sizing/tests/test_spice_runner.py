"""Tests of the ngspice batch runner's failure scan"""

import pytest

from sizing import spice


def test_passes_figures_whose_names_hold_error():
    print("runner: a figure named ratio_error")
    deck = "* error figure deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet e = v(a)\necho \"ratio_error = $&e\"\n.endc\n.end\n"
    assert spice.values(spice.run(deck, name="figure-error"), ["ratio_error"])["ratio_error"] == 1.0


def test_fails_on_an_ngspice_error():
    print("runner: a deck with an unknown device model")
    deck = "* error message deck\nv1 a 0 1\nm1 a a 0 0 nokit_nmos w=1u l=1u\n.control\nop\necho \"ratio_error = 0\"\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, name="message-error")


def test_fails_on_a_failed_measure():
    print("runner: a measure that fails")
    deck = ("* failed measure deck\nv1 a 0 pulse(0 1 1n 1n 1n 5n 20n)\nr1 a 0 1k\n.tran 1n 10n\n"
            ".meas tran never when v(a)=5 rise=1\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, name="measure-error")
