import threading
import time

import pytest

from measure import spice


def test_figures_read_names_and_numbers():
    text = "\n".join([
        "settle_ns = 31.5",
        "pm_deg             =  6.420000e+01",
        "vout = -1.5e-3 at= 2e-6",
        "Note: nothing = here",
        "bad = abc",
        "settle_ns = 32.0",
    ])
    assert spice.figures(text) == {"settle_ns": 32.0, "pm_deg": 64.2, "vout": -1.5e-3}


def test_missing_deck_fails(tmp_path):
    deck = tmp_path / "absent.sp"
    with pytest.raises(RuntimeError):
        spice.run(deck, tmp_path)


def write_deck(path, lines):
    path.write_text("\n".join([*lines, ".endc", ".end"]) + "\n")
    return path


def test_failed_measure_fails(tmp_path):
    deck = write_deck(tmp_path / "divider.sp", [
        "divider",
        "v1 a 0 1",
        "r1 a b 1k",
        "r2 b 0 1k",
        ".control",
        "op",
        "print v(b)",
        "tran 1n 10n",
        "meas tran never when v(b)=5 rise=1",
    ])
    with pytest.raises(RuntimeError, match="never"):
        spice.run(deck, tmp_path)


def test_time_step_stop_is_quoted_first(tmp_path):
    deck = write_deck(tmp_path / "stop.sp", [
        "stop",
        "v1 a 0 1",
        "r1 a 0 1k",
        ".control",
        *["echo \"Warning: singular matrix:  check node a\""] * 4,
        "echo \"doAnalyses: TRAN:  Timestep too small; time = 4.35e-06, timestep = 1e-20\"",
    ])
    with pytest.raises(RuntimeError, match="Timestep too small; time = 4.35e-06"):
        spice.run(deck, tmp_path)


def test_good_deck_gives_its_figure(tmp_path):
    deck = write_deck(tmp_path / "divider.sp", [
        "divider",
        "v1 a 0 1",
        "r1 a b 1k",
        "r2 b 0 3k",
        ".control",
        "op",
        "echo \"half = $&v(b)\"",
    ])
    assert spice.run(deck, tmp_path)["half"] == pytest.approx(0.75)


def test_point_reads_the_corner(monkeypatch, tmp_path):
    for name, value in {"CORNER": "ss_cold", "HEADER": "h.spice", "NETLIST": "c.spice", "DIR": str(tmp_path),
                        "VDD": "1.08", "TEMP": "-40"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    found = spice.point("bench", ("vdd", "temp"))
    assert found["name"] == "ss_cold" and found["vdd"] == 1.08 and found["temp"] == -40.0
    assert found["dir"] == tmp_path


def test_point_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VPIX", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(SystemExit, match="SIGNOFF_"):
        spice.point("conversion", ("vpix",))


def test_stop_all_ends_a_long_run(tmp_path):
    deck = write_deck(tmp_path / "long.sp", [
        "long",
        "v1 a 0 sin(0 1 1meg)",
        "r1 a b 1k",
        "c1 b 0 1n",
        ".control",
        "tran 1n 100m",
    ])
    caught = []

    def target():
        try:
            spice.run(deck, tmp_path)
        except RuntimeError as error:
            caught.append(error)

    worker = threading.Thread(target=target)
    start = time.monotonic()
    worker.start()
    time.sleep(1)
    spice.stop_all()
    worker.join(30)
    assert not worker.is_alive() and caught
    assert time.monotonic() - start < 30
