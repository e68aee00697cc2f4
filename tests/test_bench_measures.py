import math

import numpy as np
import pytest

from rxlane import spice

RUNS = spice.ROOT / "build" / "work" / "tests"


def control_lines(deck):
    """The lines of a bench deck's .control block."""
    lines = (spice.ROOT / "benches" / deck).read_text().split("\n")
    marks = [line.strip().lower() for line in lines]
    if ".control" not in marks or ".endc" not in marks:
        raise spice.SimulationError(f"{deck} has no .control block")
    return lines, lines[marks.index(".control") + 1:marks.index(".endc")]


def run(name, deck):
    log = spice.run(deck, RUNS / name, name)
    return {key: values[-1] for key, values in spice.values(log).items()}


def return_loss_deck(ohms, farads, trap=False):
    """benches/input.sp's own excitation and return-loss lines on a termination of `ohms`
    across the pads with `farads` from each pad to ground, and with a trap a series
    resonator on each pad (TRAP)."""
    lines, control = control_lines("input.sp")
    sources = [line for line in lines if line.split()[:1] in (["iinp"], ["iinn"])]
    first = next(index for index, line in enumerate(control) if line.split()[:1] == ["ac"])
    last = max(index for index, line in enumerate(control) if "return_loss" in line)
    measure = control[first:last + 1]
    if len(sources) != 2 or not any("meas" in line for line in measure):
        raise spice.SimulationError("benches/input.sp lost its excitation or its return-loss lines")
    network = [f"rterm pad_p pad_n {ohms}", f"cpad_p pad_p 0 {farads}", f"cpad_n pad_n 0 {farads}"]
    if trap:
        ohm, henry, farad = TRAP
        for side in "pn":
            network += [f"rtrap_{side} pad_{side} trap_{side}_1 {ohm}", f"ltrap_{side} trap_{side}_1 trap_{side}_2 {henry}",
                        f"ctrap_{side} trap_{side}_2 0 {farad}"]
    return "\n".join(["return loss of a known termination", ".options klu", *sources, *network,
                      ".control", *measure, ".endc", ".end", ""])


# 20 ohm, 4.053 nH and 1 pF resonate at 2.5 GHz, inside the sweep
TRAP = (20.0, 1 / ((2 * math.pi * 2.5e9) ** 2 * 1e-12), 1e-12)


def return_loss_db(ohms, farads, frequency, trap=False):
    """-20 log |Sdd11| of the termination against 100 ohm: each half is ohms / 2 with farads
    (and the trap) to ground, against 50 ohm."""
    omega = 2j * math.pi * np.asarray(frequency)
    admittance = 2 / ohms + omega * farads
    if trap:
        ohm, henry, farad = TRAP
        admittance = admittance + 1 / (ohm + omega * henry + 1 / (omega * farad))
    half = 1 / admittance
    return -20 * np.log10(abs((half - 50) / (half + 50)))


@pytest.mark.parametrize("ohms, farads, trap", [(100.0, 200e-15, False), (150.0, 300e-15, False),
                                               (80.0, 50e-15, False), (100.0, 100e-15, True)])
def test_input_return_loss_of_a_known_termination(ohms, farads, trap):
    found = run(f"return_loss_{ohms:g}_{farads * 1e15:g}f{'_trap' if trap else ''}", return_loss_deck(ohms, farads, trap))
    sweep = np.linspace(10e6, 5e9, 499 * 40 + 1)
    assert found["return_loss_at_5ghz_db"] == pytest.approx(return_loss_db(ohms, farads, 5e9, trap), abs=0.01)
    assert found["return_loss_db"] == pytest.approx(return_loss_db(ohms, farads, sweep, trap).min(), abs=0.02)


def test_matched_termination_with_200_ff_a_side():
    # 2 pi 5 GHz x 50 ohm x 200 fF = 0.314, so |S11| = 0.314 / sqrt(4 + 0.314^2)
    found = run("return_loss_matched", return_loss_deck(100.0, 200e-15))
    assert found["return_loss_at_5ghz_db"] == pytest.approx(16.18, abs=0.01)


def wrap_deck(measured, period_ps=100.0):
    """benches/delay_line.sp's lines after its code sweep, on 32 delays given as measured."""
    _, control = control_lines("delay_line.sp")
    marks = [line.strip().lower() for line in control]
    if "setplot const" not in marks:
        raise spice.SimulationError("benches/delay_line.sp no longer returns to the const plot")
    after_sweep = control[len(marks) - marks[::-1].index("setplot const") - 1:]
    values = [f"let delay[{code}] = {value:.6g}" for code, value in enumerate(measured)]
    return "\n".join(["delay-line wrap on known delays", ".options klu", "vnone a 0 0", "rnone a 0 1k",
                      ".control", "op", "setplot const", "let delay = vector(32)*0", "let swing = vector(32)*0 + 300",
                      f"let period_ps = {period_ps:.6g}", *values, *after_sweep, ".endc", ".end", ""])


def wrap_case(name, true_ps, period_ps=100.0):
    """The deck's figures for delays that the measurement sees modulo one clock period."""
    measured = np.mod(true_ps, period_ps)
    found = run(name, wrap_deck(measured, period_ps))
    steps = np.diff(true_ps)
    assert found["range_ps"] == pytest.approx(true_ps[-1] - true_ps[0], abs=1e-3)
    assert found["step_ps"] == pytest.approx(steps.max(), abs=1e-3)
    assert found["smallest_step_ps"] == pytest.approx(steps.min(), abs=1e-3)
    assert found["delay_min_ps"] == pytest.approx(true_ps[0], abs=1e-3)
    assert found["swing_min_mv"] == pytest.approx(300.0)


def test_delay_line_without_wrap():
    wrap_case("wrap_none", 20.0 + 2.0 * np.arange(32))


def test_delay_line_wrapping_once():
    # codes from 20 on pass 100 ps and are measured a whole period early
    wrap_case("wrap_once", 40.0 + 3.0 * np.arange(32))


def test_delay_line_wrapping_at_the_ring_period_not_at_100_ps():
    # a 93.5 ps ring: codes from 18 on pass one period, and a 100 ps unwrap would misplace them
    wrap_case("wrap_short_period", 40.0 + 3.0 * np.arange(32), period_ps=93.5)


@pytest.mark.parametrize("large", [5, 24])
def test_delay_line_steps_of_unequal_size_either_side_of_the_wrap(large):
    steps = np.full(31, 2.5)
    steps[large] = 6.0
    steps[31 - large] = -1.5
    wrap_case(f"wrap_steps_{large}", np.concatenate(([55.0], 55.0 + np.cumsum(steps))))


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_raw_reader_on_ngspice_own_file_keeps_the_last_analysis(kind):
    from rxlane import raw

    deck = "\n".join(["two analyses in one raw file", ".options klu", "vin in 0 pulse(0 1 0 1n 1n 1 1)",
                      "rin in out 1k", "cout out 0 1p", ".control", f"set filetype={kind}", "set appendwrite",
                      "op", "write two.raw", "tran 10p 3n", "write two.raw", ".endc", ".end", ""])
    name = f"raw_{kind}"
    spice.run(deck, RUNS / name, name)
    found = raw.read(RUNS / name / "two.raw")
    # 1 ns of RC behind a 1 ns ramp to 1 V: exp(-1) at the ramp's end, then 1 - (1 - exp(-1)) exp(-2) at 3 ns
    assert len(found["time"]) > 10 and found["time"][-1] == pytest.approx(3e-9)
    assert found["v(out)"][-1] == pytest.approx(1 - (1 - math.exp(-1)) * math.exp(-2), abs=2e-3)
