"""Bench deck copier tests"""

import pytest

from upmixer import decks
from upmixer.decks import DeckError


@pytest.fixture
def bench_folder(tmp_path, monkeypatch):
    (tmp_path / "fixture.spice").write_text("* fixture\n")
    monkeypatch.setattr(decks, "BENCHES", tmp_path)
    return tmp_path


def write_deck(folder, text):
    (folder / "sample.sp").write_text(text)


def test_trim_dac_deck_takes_the_corner(corner):
    text = decks.copy("trim_dac")
    print("trim_dac deck of", len(text.splitlines()), "lines")
    assert ".include /run/header.spice\n" in text and ".include /run/cells.spice\n" in text
    assert "$SIGNOFF" not in text
    assert text.startswith("* ")


def test_relative_include_names_its_file(corner, bench_folder):
    write_deck(bench_folder, "* sample\n.include $SIGNOFF_HEADER\n.include fixture.spice\n.end\n")
    text = decks.copy("sample")
    print(text)
    assert f".include {(bench_folder / 'fixture.spice').resolve()}\n" in text


def test_missing_include_fails(corner, bench_folder):
    write_deck(bench_folder, "* sample\n.include nothing.spice\n.end\n")
    with pytest.raises(DeckError):
        decks.copy("sample")


def test_unset_corner_fails(bench_folder, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    write_deck(bench_folder, "* sample\n.include $SIGNOFF_HEADER\n.end\n")
    with pytest.raises(DeckError):
        decks.copy("sample")


def test_unknown_variable_fails(corner, bench_folder):
    write_deck(bench_folder, "* sample\n.include $HOME\n.end\n")
    with pytest.raises(DeckError):
        decks.copy("sample")


def test_parameters_replace_their_values(corner, bench_folder):
    write_deck(bench_folder, "* sample\n.param mode_high=0 pif=-30 ti={128}\n.param aif={sqrt(pow(10, pif/10))}\n.end\n")
    text = decks.copy("sample", mode_high=1, pif=-7.5, ti=255)
    print(text)
    assert ".param mode_high=1 pif=-7.5 ti=255\n" in text
    assert ".param aif={sqrt(pow(10, pif/10))}\n" in text


def test_parameter_no_line_sets_fails(corner, bench_folder):
    write_deck(bench_folder, "* sample\n.param mode_high=0\nR1 a b pif=1\n.end\n")
    with pytest.raises(DeckError):
        decks.copy("sample", pif=-20)


def test_parameter_set_twice_fails(corner, bench_folder):
    write_deck(bench_folder, "* sample\n.param pif=0\n.param pif=-30\n.end\n")
    with pytest.raises(DeckError):
        decks.copy("sample", pif=-20)


def test_missing_deck_fails(bench_folder):
    with pytest.raises(DeckError):
        decks.copy("nothing")
