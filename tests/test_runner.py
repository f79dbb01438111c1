"""The side-by-side runner and its fallback for a failed operating point"""

import pytest

from upmixer import benches, iq

FAILED_OP = "Error: The operating point could not be simulated successfully.\n"


def fake_ngspice(results, seen):
    """A stand-in for run_ngspice that writes a log and fails as `results` says for each deck text."""
    def run(folder, label, text, outputs):
        folder.mkdir(parents=True, exist_ok=True)
        seen.append((label, text))
        outcome = results[text]
        (folder / "run.log").write_text(FAILED_OP if outcome == "no op" else "Note: Simulation executed\n")
        if outcome != "ok":
            raise RuntimeError(f"{label}: ngspice exit code 1")
        for name in outputs:
            (folder / name).write_text("time v(rfout)\n")
    return run


def test_failed_operating_point_runs_again_with_fallback(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(benches, "run_ngspice", fake_ngspice({"deck a": "no op", "deck a slow": "ok", "deck b": "ok"}, seen))
    benches.run_all(tmp_path, [("a", "deck a", ["a.txt"]), ("b", "deck b", ["b.txt"])], fallback=lambda text: text + " slow")
    assert sorted(seen) == [("a", "deck a"), ("a", "deck a slow"), ("b", "deck b")]
    assert (tmp_path / "a" / "run_first.log").read_text() == FAILED_OP
    assert (tmp_path / "a" / "a.txt").is_file()


def test_other_failure_is_not_run_again(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(benches, "run_ngspice", fake_ngspice({"deck a": "error", "deck a slow": "ok"}, seen))
    with pytest.raises(SystemExit):
        benches.run_all(tmp_path, [("a", "deck a", ["a.txt"])], fallback=lambda text: text + " slow")
    assert seen == [("a", "deck a")]


def test_failed_fallback_fails(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(benches, "run_ngspice", fake_ngspice({"deck a": "no op", "deck a slow": "no op"}, seen))
    with pytest.raises(SystemExit):
        benches.run_all(tmp_path, [("a", "deck a", ["a.txt"])], fallback=lambda text: text + " slow")
    assert len(seen) == 2


def test_no_fallback_no_second_run(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(benches, "run_ngspice", fake_ngspice({"deck a": "no op"}, seen))
    with pytest.raises(SystemExit):
        benches.run_all(tmp_path, [("a", "deck a", ["a.txt"])])
    assert len(seen) == 1


def test_slower_homotopy_replaces_the_option():
    deck = "* deck\n.option noopiter\n.control\n.endc\n"
    assert iq.slower_homotopy(deck) == "* deck\n.option noopiter gminfactor=2\n.control\n.endc\n"
    with pytest.raises(ValueError):
        iq.slower_homotopy("* deck without the option\n")
