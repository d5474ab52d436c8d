"""Unit tests of the simulation core's measurements (no kit tools, seconds): crossings, integrals,
the 20-80 % transition of an edge that starts inside the band, and the toggle-rate search."""
import numpy as np
import pytest

from cedar.char import search
from cedar.sim import wave
from cedar.views import liberty as L

T = np.linspace(0, 10e-9, 10001)


def ramp(t0, v0, v1, slope):
    """v0 until t0, then a linear edge towards v1 at `slope` V/s, then v1."""
    d = np.sign(v1 - v0) * slope * np.clip(T - t0, 0, None)
    return np.where(np.abs(d) < abs(v1 - v0), v0 + d, v1)


def test_crossings_and_integral():
    v = ramp(4e-9, 0.0, 1.2, 1.2e9)
    assert wave.crossings(T, v, 0.6, +1) == pytest.approx([4.5e-9])
    assert len(wave.crossings(T, v, 0.6, -1)) == 0
    assert len(wave.crossings(T, v, 0.6, 0)) == 1
    assert wave.integrate(T, np.ones_like(T), 1e-9, 3e-9) == pytest.approx(2e-9)


def test_transition_of_a_full_edge():
    assert L._transition(T, ramp(4e-9, 1.2, 0.0, 1.2e9), 4.5e-9, 1.2, False) == pytest.approx(0.6, rel=1e-3)


def test_transition_of_an_edge_from_an_equalised_level():
    """A CRTDPL output: high, equalised down to 0.8 V, held, then evaluated low at 1.2 V/ns.  Its
    20-80 % transition is 0.6 ns; the nearest-80 %-crossing rule gave the equalisation's time instead."""
    v = ramp(4.3333e-9, 0.8, 0.0, 1.2e9)
    v = np.where(T < 3e-9, ramp(2e-9, 1.2, 0.8, 0.4e9), v)
    assert L._transition(T, v, 4.5e-9, 1.2, False) == pytest.approx(0.6, rel=0.01)


def test_search_finds_the_limit_to_its_resolution():
    f_true = 3.3e9
    fmax, pts = search.search(lambda f: {"pass": f <= f_true, "f": f}, 1e9, 12e9, log=lambda m: None)
    assert f_true / (1 + search.RESOLUTION) <= fmax <= f_true
    assert len(pts) <= 14


def test_search_refuses_a_cap_that_is_never_failed():
    with pytest.raises(RuntimeError, match="cap"):
        search.search(lambda f: {"pass": True, "f": f}, 1e9, 4e9, log=lambda m: None)


def _wrdata(path, tstop, n=11):
    t = np.linspace(0, tstop, n)
    np.savetxt(path, np.column_stack([t, np.sin(t)]), header="time v(x)", comments="")
    return path


def test_a_run_cut_short_of_its_stop_time_is_an_error(tmp_path):
    """A wrdata file whose time ends before the run's stop time (ngspice stopped early) is no
    measurement: wave.load(until=) refuses it, and accepts the whole run."""
    whole = _wrdata(tmp_path / "whole.dat", 10e-9)
    assert wave.load(whole, until=10e-9)["time"][-1] == pytest.approx(10e-9)
    with pytest.raises(ValueError, match="before its stop time"):
        wave.load(_wrdata(tmp_path / "cut.dat", 9.9e-9), until=10e-9)
    with pytest.raises(ValueError, match="before its stop time"):
        wave.load(whole, until=10.1e-9)


def test_ngspice_words_for_a_stopped_run_fail_the_run(tmp_path):
    """ngspice can exit 0 after it stopped a run: its words for that ('simulation(s) aborted',
    'timestep too small', 'no convergence') make the batch run an error."""
    from cedar.sim import ngspice
    deck = "* a run that reports itself aborted\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho {}\n.endc\n.end\n"
    assert "done" in ngspice.run(deck.format("done"), tmp_path / "ok", "ok")
    for i, words in enumerate(ngspice.ABORTED):
        with pytest.raises(ngspice.SimError, match="stopped the run"):
            ngspice.run(deck.format(words), tmp_path / f"aborted_{i}", "aborted")


def test_dual_rail_check_refuses_a_run_too_short_to_judge():
    """cedar.char.dualrail_ff.analyse: a waveform with fewer CLK cycles than the check judges is an
    error, not a cycle that failed to divide."""
    from cedar.char import dualrail_ff as ff
    from cedar.sim import ngspice
    f, vdd = 1e8, 1.2
    t = np.linspace(0, (ff.WARMUP + 2) / f, 20001)
    clk = np.where((t * f) % 1 < 0.5, vdd, 0.0)
    w = {"time": t, "v(clk)": clk, "v(eval)": clk, "v(q)": clk, "v(q_b)": vdd - clk, "i(vdut)": 0 * t}
    with pytest.raises(ngspice.SimError, match="CLK falls"):
        ff.analyse(w, f, vdd, check=8)
