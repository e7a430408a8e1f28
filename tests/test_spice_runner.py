"""run_deck's KLU fallback (flows/spice.py): a KLU deck runs first with source stepping replaced by the
transient operating point, and on failure once more on the default solver."""
import pytest

from sorezo.errors import SorezoError
from sorezo.flows import spice

DECK = "* t\nV1 a 0 1\nR1 a 0 1k\n.option klu rshunt=1e12\n.control\nop\necho \"SOREZO x 1\"\n.endc\n.end\n"


def test_without_klu_keeps_the_other_options():
    assert ".option rshunt=1e12" in spice.without_klu(DECK) and "klu" not in spice.without_klu(DECK)
    assert "klu" not in spice.without_klu(".options method=gear klu\n")
    assert spice.without_klu(".options method=gear klu\n").startswith(".options method=gear")
    assert spice.without_klu(".option klu\n").startswith("*")          # a bare option line becomes a comment
    assert spice.decks_as_run(DECK.replace(" klu", "")) == (DECK.replace(" klu", ""),)
    first, second = spice.decks_as_run(DECK)
    assert spice.OPTRAN_KLU in first and " klu" in first and "klu" not in second


def test_failed_klu_run_is_rerun_on_the_default_solver(tmp_path, monkeypatch):
    calls = []

    def fake(deck, workdir, name, timeout_s):
        calls.append(deck)
        if len(calls) == 1:
            (tmp_path / f"{name}.log").write_text("source stepping failed")
            raise SorezoError("no convergence")
        return {"x": 1.0}

    monkeypatch.setattr(spice, "_run_once", fake)
    assert spice.run_deck(DECK, tmp_path, "d") == {"x": 1.0}
    assert calls == list(spice.decks_as_run(DECK))
    assert (tmp_path / "d_klu_failed.log").read_text() == "source stepping failed"
    calls.clear()
    monkeypatch.setattr(spice, "_run_once", lambda *a: (_ for _ in ()).throw(SorezoError("bad")))
    with pytest.raises(SorezoError):                                   # both failing is still an error
        spice.run_deck(DECK, tmp_path, "e")


def test_klu_deck_runs_in_ngspice(tmp_path):
    assert spice.run_deck(DECK, tmp_path, "real") == {"x": 1.0}
    assert spice.OPTRAN_KLU in (tmp_path / "real.cir").read_text()


def test_spiceinit_copy_sets_one_thread(tmp_path):
    spice.run_deck(DECK.replace(" klu", ""), tmp_path, "t")
    text = (tmp_path / ".spiceinit").read_text()
    assert "osdi" in text and text.rstrip().endswith(spice.SPICEINIT_EXTRA)


def test_spiceinit_without_the_thread_line_is_rewritten(tmp_path):
    (tmp_path / ".spiceinit").write_text("* an older copy\n")
    spice.run_deck(DECK.replace(" klu", ""), tmp_path, "t")
    assert (tmp_path / ".spiceinit").read_text().rstrip().endswith(spice.SPICEINIT_EXTRA)
