import pytest

from kokmod import settle


def fail_production():
    raise AssertionError("the production trim must not run when a code is given")


# CODE

def test_production_code_when_none_is_given():
    assert settle.chosen_code({}, lambda: 5) == 5


def test_given_code_wins():
    assert settle.chosen_code({"SIGNOFF_TRIMCODE": "3"}, fail_production) == 3
    assert settle.chosen_code({"SIGNOFF_TRIMCODE": "1.0"}, fail_production) == 1


@pytest.mark.parametrize("given", ["8", "-1", "2.5", "five", ""])
def test_garbled_code_fails(given):
    with pytest.raises(ValueError):
        settle.chosen_code({"SIGNOFF_TRIMCODE": given}, fail_production)


# DECK

def test_deck_takes_the_code(tmp_path):
    deck = settle.write_deck(tmp_path, "header.spice", "cells.spice", 5).read_text()
    assert ".param trimcode=5" in deck
    assert ".param trimcode=3" not in deck
    assert deck.index(".include header.spice") < deck.index(".include cells.spice") < deck.index("xdut")
    assert deck.startswith("* First integrator settling")


def test_deck_without_its_code_line_fails(tmp_path, monkeypatch):
    bench = tmp_path / "benches"
    bench.mkdir()
    (bench / "settle.sp").write_text("title\n.param trimcode = 3\n.end\n")
    monkeypatch.setattr(settle, "ROOT", tmp_path)
    with pytest.raises(ValueError):
        settle.write_deck(tmp_path, "h", "n", 5)
