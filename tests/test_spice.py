"""Batch ngspice runner, on real ngspice runs of tiny decks."""

import os
import shutil
import time
from pathlib import Path

import pytest

from kokon_tune import spice
from kokon_tune.spice import SimulationError


def control(*lines, netlist="V1 in 0 3.3\nR1 in out 1k\nR2 out 0 2k\n"):
    script = "\n".join(lines)
    return f"divider\n{netlist}.control\n{script}\n.endc\n.end\n"


DIVIDER = control("op", 'echo "vout = $&v(out)"')


@pytest.fixture
def tools():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2").is_dir(), "ihp-sg13g2 is not under PDK_ROOT"


# passing runs

def test_divider(tools, tmp_path):
    deck = control("op", 'echo "vin = $&v(in)"', 'echo "vout = $&v(out)"', "print v(out)")
    figures = spice.run(deck, tmp_path / "run", ["vout"])

    assert figures == {"vout": pytest.approx(3.3 * 2 / 3, abs=1e-6)}
    for name in ("deck.sp", "deck.log", ".spiceinit"):
        assert (tmp_path / "run" / name).is_file()
    assert (tmp_path / "run" / "deck.sp").read_text() == deck


def test_one_thread_a_run(tools, tmp_path):
    # the kit's OSDI models run on two OpenMP threads unless num_threads says otherwise
    figures = spice.run(control("op", 'echo "threads = $num_threads"'), tmp_path / "run", ["threads"])
    assert figures == {"threads": 1}
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert (tmp_path / "run" / ".spiceinit").read_text() == spice.ONE_THREAD + kit.read_text()


@pytest.mark.parametrize("kind", ["text", "path"])
def test_included_file(tools, tmp_path, kind):
    cell = ".subckt half top mid\nR1 top mid 1k\nR2 mid 0 3k\n.ends\n"
    source = tmp_path / "half.spice"
    source.write_text(cell)
    content = cell if kind == "text" else source
    deck = control("op", 'echo "vout = $&v(out)"',
                   netlist=".include sub.spice\nV1 in 0 3.3\nX1 in out half\n")

    figures = spice.run(deck, tmp_path / "run", ["vout"], files={"sub.spice": content})

    assert figures["vout"] == pytest.approx(3.3 * 3 / 4, abs=1e-6)
    assert (tmp_path / "run" / "sub.spice").read_text() == cell


def test_kit_models_and_one_thread(tools, tmp_path, monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    deck = control(
        "op", 'echo "id = $&i(V1)"', "shell echo threads = $OMP_NUM_THREADS",
        netlist=".lib cornerMOSlv.lib mos_tt\nV1 d 0 1.2\nV2 g 0 1.2\n"
                "XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u\n",
    )

    figures = spice.run(deck, tmp_path / "run", ["id", "threads"])

    assert -1e-3 < figures["id"] < -1e-5
    assert figures["threads"] == 1


# failed runs

FAILURES = {
    "missing figure": (control("op", 'echo "vin = $&v(in)"'), "figure vout is missing"),
    "garbled figure": (control("op", 'echo "vout = banana"'), "figure vout is garbled"),
    "empty figure": (control("op", 'echo "vout = "'), "figure vout is garbled"),
    "not a number": (control("op", 'echo "vout = nan"'), "figure vout is not finite"),
    "infinite": (control("op", 'echo "vout = -inf"'), "figure vout is not finite"),
    "printed twice": (control("op", 'echo "vout = $&v(out)"', 'echo "vout = 2.3"'),
                      "figure vout is ambiguous"),
    "unknown node": (control("op", 'echo "vout = $&v(nosuch)"'), "Error: &v(nosuch): no such variable"),
    "undefined model": (control("op", 'echo "vout = $&v(out)"',
                                netlist="V1 in 0 3.3\nR1 in out 1k\nM1 out in 0 0 nosuch w=1u l=1u\n"),
                        "Error on line 4"),
    "failed meas": (control("op", 'echo "vout = $&v(out)"', "tran 1n 10n", "meas tran tx when v(out)=5"),
                    "Error: measure  tx"),
    "exit status": (control("op", 'echo "vout = $&v(out)"', "quit 3"), "status 3"),
    "broken resistor": (control("op", 'echo "vout = $&v(out)"',
                                netlist="V1 in 0 3.3\nR1 in out 1k\nR2 out 0 2k\nR3 out\n"),
                        "not a valid resistor instance line, ignored"),
    "broken capacitor": (control("op", 'echo "vout = $&v(out)"',
                                 netlist="V1 in 0 3.3\nR1 in out 1k\nR2 out 0 2k\nC1 out 0\n"),
                         "not a valid capacitor instance line, ignored"),
    "redefined cell": (control("op", 'echo "vout = $&v(out)"',
                               netlist=(".subckt half a b\nR1 a b 1k\n.ends\n.subckt half a b\nR1 a b 2k\n.ends\n"
                                        "V1 in 0 3.3\nR1 in out 1k\nX2 out 0 half\n")),
                       "redefinition of .subckt half, ignored"),
}


@pytest.mark.parametrize("case", FAILURES)
def test_failure(tools, tmp_path, case):
    deck, reason = FAILURES[case]
    folder = tmp_path / "run"

    with pytest.raises(SimulationError) as failure:
        spice.run(deck, folder, ["vout"])

    message = str(failure.value)
    assert reason in message
    assert str(folder) in message and str(folder / "deck.log") in message
    assert (folder / "deck.sp").read_text() == deck
    assert (folder / "deck.log").is_file()


def test_time_out(tools, tmp_path):
    deck = control("let i = 0", "while i >= 0", "let i = i + 1", "end")
    folder = tmp_path / "run"

    start = time.monotonic()
    with pytest.raises(SimulationError, match="timed out after 1 s"):
        spice.run(deck, folder, ["vout"], timeout_s=1)

    assert time.monotonic() - start < 30
    assert (folder / "deck.sp").is_file()
    assert (folder / "deck.log").is_file()


# runs refused before ngspice starts

def test_missing_spiceinit(tmp_path, monkeypatch):
    (tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    with pytest.raises(SimulationError, match=r"\.spiceinit is missing"):
        spice.run(DIVIDER, tmp_path / "run", ["vout"])

    assert not (tmp_path / "run").exists()


def test_missing_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    with pytest.raises(SimulationError, match="PDK_ROOT is not set"):
        spice.run(DIVIDER, tmp_path / "run", ["vout"])

    assert not (tmp_path / "run").exists()


def test_unknown_kit(tmp_path):
    with pytest.raises(SimulationError, match="unknown kit 'nokit'"):
        spice.run(DIVIDER, tmp_path / "run", ["vout"], kit="nokit")

    assert not (tmp_path / "run").exists()
