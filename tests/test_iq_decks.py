"""I/Q bench decks and their copies"""

import pytest

from upmixer import decks, iq, post
from upmixer.decks import DeckError

from conftest import joined_lines


def param_lines(text):
    return [line for line in joined_lines(text) if line.lower().startswith(".param")]


def written(text):
    """Output file and vectors of the deck's one wrdata line."""
    found = [line.split() for line in joined_lines(text) if line.split()[:1] == ["wrdata"]]
    assert len(found) == 1, f"{len(found)} wrdata lines"
    return found[0][1], set(found[0][2:])


def check_copy(run, params):
    """A run's deck takes the corner, the fixture and each parameter, and can fall back."""
    name, text, outputs = run
    print(f"{name}: {param_lines(text)[0]}")
    assert text.startswith("* ")
    assert ".include /run/header.spice\n" in text and ".include /run/cells.spice\n" in text
    assert f".include {(decks.BENCHES / 'fixture_iq.spice').resolve()}\n" in text
    assert "$SIGNOFF" not in text
    values = dict(word.split("=", 1) for word in param_lines(text)[0].split()[1:])
    for param, value in params.items():
        assert values[param] == decks.value_text(value), param
    assert outputs == [written(text)[0]]
    assert iq.FALLBACK_HOMOTOPY in iq.slower_homotopy(text)


def test_conversion_runs_take_mode_and_codes(corner):
    runs = iq.conversion_runs(full_scale=True)
    assert len({name for name, _, _ in runs}) == len(runs) == 2 * 3
    for run, (mode, codes) in zip(runs, [(mode, codes) for mode in post.MODES for codes in (iq.MIDDLE, *iq.FULL_SCALE.values())]):
        check_copy(run, {"mode_high": mode, "pif": -30, "ti": codes[0], "tq": codes[1]})


def test_conversion_runs_at_the_middle_code_only(corner):
    runs = iq.conversion_runs(full_scale=False)
    print([name for name, _, _ in runs])
    assert [name for name, _, _ in runs] == [iq.conversion_name(mode, iq.MIDDLE) for mode in post.MODES]


def test_compression_run_takes_level_codes_and_stop(corner):
    check_copy(iq.compression_runs(1, (0, 255), -7), {"mode_high": 1, "pif": -7, "ti": 0, "tq": 255, "stop": post.COMPRESSION_WINDOW[1]})


def test_trim_runs_take_codes_stop_and_temperature(corner):
    search = iq.trim_run(0, "middle_mode0", (255, 1), None)
    check_copy(search, {"mode_high": 0, "ti": 255, "tq": 1, "stop": post.LO_STOP})
    assert "option temp" not in search[1]
    drift = iq.trim_run(1, "drift_mode1_-40", (3, 200), -40)
    check_copy(drift, {"mode_high": 1, "ti": 3, "tq": 200, "stop": post.LO_STOP, "temperature": -40})
    assert "option temp=$&temperature\n" in drift[1]


def test_conversion_deck_writes_what_the_figures_read(corner):
    _, vectors = written(decks.copy("iq_conversion"))
    needed = {"v(rfout)", "v(ifia)", "v(ifib)", "v(vcc)", "i(vcc)", "v(vddd)", "i(vddd)", *(column for pair in iq.DRIVE.values() for column in pair)}
    print(f"conversion writes {len(vectors)} vectors")
    assert needed <= vectors


def test_compression_deck_writes_every_transistor(corner):
    _, vectors = written(decks.copy("iq_compression"))
    needed = {column for pair in iq.transistors().values() for column in pair if column != "0"}
    print(f"compression writes {len(vectors)} vectors for {len(iq.transistors())} transistors")
    assert {"v(rfout)", "v(ifia)", "v(ifib)"} | needed <= vectors


@pytest.mark.parametrize("deck", ["trim", "trim_drift"])
def test_trim_decks_write_the_leak_and_signature(corner, deck):
    _, vectors = written(decks.copy(deck))
    print(f"{deck} writes {sorted(vectors)}")
    assert {"v(rfout)", "v(lopa)", "v(lona)", "v(xdut.vbgm)"} <= vectors


@pytest.mark.parametrize("deck, params", [
    ("iq_conversion", {"stop": 1e-9}),
    ("iq_conversion", {"temperature": 85}),
    ("iq_compression", {"temperature": 85}),
    ("trim", {"pif": -30}),
    ("trim", {"temperature": 85}),
])
def test_parameter_the_deck_does_not_set_fails(corner, deck, params):
    print(f"{deck} with {params}")
    with pytest.raises(DeckError):
        decks.copy(deck, **params)
