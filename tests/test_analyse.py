import numpy as np
import pytest

from rxlane import lanerun, prbs, raw, spice

UI = 100e-12
WORD = 32 * UI
STEP = 1e-12
PREFIX = "xlane.xcore"
FOUND = {"transmitter_delay_ps": 30.0, "threshold_a_mv": 50.0, "threshold_b_mv": -50.0}
BITS = prbs.prbs7(700, lanerun.SEED)


class Corner:
    vdd = 1.2
    vcc = 2.5


def origin():
    """Start of the first sent bit at the latch inputs, five bits after it leaves."""
    return lanerun.START_NS * 1e-9 + FOUND["transmitter_delay_ps"] * 1e-12 + 5 * UI


def bit_near(when, value=1):
    """Index of the first sent bit of the given value whose centre lies after a time."""
    index = int((when - origin()) / UI)
    while BITS[index] != value:
        index += 1
    return index


def clock_wave(time, edges, vdd=1.2):
    """A square clock at vdd, rising at the given edges and high for half of each interval."""
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(edges) - 2)
    width = np.diff(edges)[index]
    return np.where((time >= edges[0]) & (time - edges[index] < width / 2), vdd, 0.0)


def lane(stop=60e-9, lock_ns=0.0, late_ps=20.0, bumps=None, stretch=None, vdd=1.2):
    """A lane seen through its probes. The latch inputs carry BITS with first-tap ISI
    (100 mV main cursor, 50 mV h1) and edges of 20 ps; bumps adds volts to some bits. The
    latch clock samples late_ps after the bit centres once locked and walks 4 ps a PRBS7
    period before lock_ns. The switch gates trail the latch inputs by 50 ps. clk4 rises
    every 3.2 ns, with stretch = (time, seconds) lengthening the period that starts there,
    and each bus word, 32 bits of BITS, is launched 1 ns after its clk4 edge."""
    time = np.arange(0, stop, STEP)
    signs = 2 * np.array(BITS, float) - 1
    levels = 0.1 * signs + 0.05 * np.concatenate(([signs[0]], signs[:-1]))
    for index, volts in (bumps or {}).items():
        levels[index] += volts

    def latch_input(shift):
        index = np.clip(((time - origin() - shift) // UI).astype(int), 0, len(BITS) - 1)
        return np.convolve(levels[index], np.ones(20) / 20, mode="same")

    walk = 4e-12 * np.minimum(time - lock_ns * 1e-9, 0) / lanerun.PATTERN
    clock = np.sin(2 * np.pi * (time - origin() - UI / 2 - late_ps * 1e-12 - walk) / UI)
    data = {"time": time, "i(vvcc)": np.full(time.size, -20e-3), "i(vvdd)": np.full(time.size, -10e-3)}
    for name, values, ends in (("fe", latch_input(0.0), "pn"), ("xpd.phase", latch_input(50e-12), "ab"),
                               ("xdfe.cka", clock, "pn")):
        data[f"v({PREFIX}.{name}_{ends[0]})"] = values / 2
        data[f"v({PREFIX}.{name}_{ends[1]})"] = -values / 2

    edges = WORD * np.arange(1, int(stop / WORD) + 2)
    if stretch:
        edges[edges > stretch[0]] += stretch[1]
    data["v(clk4)"] = clock_wave(time, edges, vdd)
    word = np.clip(np.searchsorted(edges + 1e-9, time, side="right") - 1, 0, None)
    for line in range(32):
        sent = np.array(BITS[line::32][:word.max() + 1], float)
        data[f"v(bus{line})"] = vdd * sent[np.minimum(word, len(sent) - 1)]
    return raw.Vectors(data)


def test_a_settled_lane_reads_its_eye_over_the_compared_bits():
    # one bit 80 mV down before the closing and one 30 mV down after settling, ahead of the
    # last PRBS7 period: over the settled part the eye is 200 - 30 mV; the last period alone
    # would give 200 mV and the whole run 120 mV
    bumps = {bit_near(lanerun.CLOSE_NS * 1e-9 - 1e-9): -0.08, bit_near(30e-9): -0.03}
    figures = lanerun.analyse(Corner(), FOUND, BITS, lane(bumps=bumps))
    assert 0 <= figures["settled_ns"] < 1.0
    assert figures["bits_compared"] >= 127
    assert figures["bit_errors"] == 0
    assert figures["eye_height_mv"] == pytest.approx(170.0, abs=0.5)
    assert figures["sample_offset_ps"] == pytest.approx(20.0, abs=1.5)
    assert figures["d_pd_ps"] == pytest.approx(50.0, abs=1.0)
    assert not any(name.startswith("unsettled") for name in figures)


def test_an_early_clock_gives_a_negative_offset():
    figures = lanerun.analyse(Corner(), FOUND, BITS, lane(late_ps=-25.0))
    assert figures["sample_offset_ps"] == pytest.approx(-25.0, abs=1.5)
    assert figures["eye_height_mv"] == pytest.approx(200.0, abs=0.5)


def test_an_unsettled_lane_prints_no_eye_height_and_compares_no_bits():
    # the clock walks to the end; the bus carries clean PRBS7 all the same. Only the bump
    # inside the last PRBS7 period counts in the unsettled eye.
    bumps = {bit_near(30e-9): -0.08, bit_near(55e-9): -0.03}
    figures = lanerun.analyse(Corner(), FOUND, BITS, lane(lock_ns=80.0, bumps=bumps))
    assert figures["settled_ns"] == -1
    assert figures["bits_compared"] == 0
    for name in ("eye_height_mv", "bit_errors", "sample_offset_ps"):
        assert name not in figures
    assert figures["unsettled_eye_mv"] == pytest.approx(170.0, abs=0.5)
    # the clock is 20 ps late less a walk of 10.3 to 6.3 ps over the last period
    assert figures["unsettled_sample_offset_ps"] == pytest.approx(11.7, abs=1.5)


def test_a_settled_clock_on_the_crossings_reads_a_closed_eye():
    # a settled lane sampling 1 ps after the bit edges: its bits are found beside the clock,
    # but its eye is read at the clock, where it is closed
    figures = lanerun.analyse(Corner(), FOUND, BITS, lane(late_ps=-49.0))
    assert figures["bits_compared"] >= 127
    assert figures["eye_height_mv"] < 0
    figures = lanerun.analyse(Corner(), FOUND, BITS, lane(lock_ns=80.0, late_ps=-45.0))
    assert figures["bits_compared"] == 0 and "unsettled_eye_mv" in figures


def test_bus_words_follow_the_sent_bits():
    instants, words = lanerun.bus_bits(lane(), 1.2)
    assert len(words) == len(instants) >= 15
    result = lanerun.compare_bus(instants, words, lanerun.BUS_ORDER, 12e-9)
    assert result.errors == 0


@pytest.mark.parametrize("stretch_ps", [300, -300])
def test_a_stretched_bus_clock_period_fails(stretch_ps):
    with pytest.raises(spice.SimulationError, match="clock period"):
        lanerun.bus_bits(lane(stretch=(30e-9, stretch_ps * 1e-12)), 1.2)
    with pytest.raises(spice.SimulationError):
        lanerun.analyse(Corner(), FOUND, BITS, lane(stretch=(30e-9, stretch_ps * 1e-12)))


def test_bus_clock_within_its_tolerance_passes():
    lanerun.bus_bits(lane(stretch=(30e-9, 150e-12)), 1.2)
    lanerun.bus_bits(lane(stretch=(30e-9, -150e-12)), 1.2)
