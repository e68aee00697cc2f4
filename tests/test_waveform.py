import numpy
import pytest

from rxlane import waveform


def test_repeated_time_points_keep_the_last_copy():
    time, value = waveform.checked([0.0, 1.0, 1.0, 2.0], [5.0, 6.0, 7.0, 8.0])
    assert time.tolist() == [0.0, 1.0, 2.0]
    assert value.tolist() == [5.0, 7.0, 8.0]


def test_rows_of_a_two_dimensional_signal_follow_time():
    _, rows = waveform.checked([0.0, 0.0, 1.0], [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]])
    assert rows.tolist() == [[2.0, 3.0], [5.0, 6.0]]


@pytest.mark.parametrize("time, value", [
    ([0.0, 2.0, 1.0], [0.0, 0.0, 0.0]),
    ([0.0, 1.0], [0.0, 0.0, 0.0]),
    ([0.0, 1.0], [0.0, numpy.nan]),
    ([0.0, numpy.inf], [0.0, 0.0]),
    ([1.0, 1.0], [0.0, 0.0]),
    ([1.0], [0.0]),
    ([0.0, 1.0], 3.0),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(ValueError):
        waveform.checked(time, value)
