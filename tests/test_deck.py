import re

import pytest

from bihold.char import deck

TEMPLATES = sorted(path.name for path in deck.DECKS.glob("*.sp") if ".control" in path.read_text())


def test_render_fills_every_field():
    assert deck.render("a <<x>> b <<y>>", {"x": 1, "y": "two"}) == "a 1 b two"


def test_unfilled_field_fails():
    with pytest.raises(deck.DeckError, match="unfilled: y"):
        deck.render("a <<x>> b <<y>>", {"x": 1})


def test_value_for_no_field_fails():
    with pytest.raises(deck.DeckError, match="lacks: z"):
        deck.render("a <<x>>", {"x": 1, "z": 2})


def test_field_syntax_leaves_ngspice_syntax_alone():
    text = "let a = $&b\nalter @v1[pwl] = [ 0 0 ]\nb1 n 0 v={vdd/2}\n"
    assert deck.fields(text) == set()
    assert deck.render(text, {}) == text


@pytest.mark.parametrize("points", [[(0, 0), (1e-9, 1), (1e-9, 0)], [(0, 0), (2e-9, 1), (1e-9, 0)], [(-1e-12, 0), (1e-9, 1)], [(0, 0)]])
def test_pwl_that_does_not_rise_fails(points):
    with pytest.raises(deck.DeckError):
        deck.pwl_text(points)


def test_pwl_that_rises_is_written():
    assert deck.pwl_text([(0, 0), (1e-9, 0), (1.5e-9, 1.8)]) == "0 0 1e-09 0 1.5e-09 1.8"


@pytest.mark.parametrize("name", TEMPLATES)
def test_single_thread_before_the_first_analysis(name):
    text = deck.template(name)
    control = text[text.index(".control"):]
    threads = control.find("set num_threads=1")
    first = min(match.start() for match in re.finditer(r"^\s*(tran|op|dc|ac)\b|^\s*<<\w+>>\s*$", control, re.M))
    assert 0 <= threads < first


def test_missing_template_fails():
    with pytest.raises(deck.DeckError):
        deck.template("nokit.sp")
