"""measure.py: raw files, edges, counts and frequency."""

import numpy as np
import pytest

from westhermsense.measure import (
    MissingVector,
    TooFewEdges,
    TruncatedWaveform,
    WaveformError,
    WindowError,
    count_edges,
    count_rising_edges,
    edges,
    falling_edges,
    mean_frequency,
    read_raw,
    rising_edges,
)

# The deck tests/cases/square_wave.cir: period 10 ns, v(a) crosses 0.9 V
# rising at 3 ns + k*10 ns and falling at 8 ns + k*10 ns. In (100 ns, 900 ns]
# that is k = 10..89 for both.
PERIOD = 10e-9
WINDOW = (100e-9, 900e-9)
EDGES_IN_WINDOW = 80


@pytest.mark.parametrize("kind", ["binary", "ascii"])
@pytest.mark.parametrize("vector", ["v(a)", "v(b)"])
def test_measure_recovers_known_square_wave(square_wave_files, kind, vector):
    wave = read_raw(square_wave_files[kind], [vector])
    assert list(wave) == ["time", vector]
    t, v = wave["time"], wave[vector]
    assert count_rising_edges(t, v, *WINDOW, threshold=0.9) == EDGES_IN_WINDOW
    assert mean_frequency(t, v, *WINDOW, threshold=0.9) == pytest.approx(1 / PERIOD, rel=1e-9)


def test_measure_source_edges_fall_where_the_pulse_puts_them(square_wave_files):
    wave = read_raw(square_wave_files["binary"], ["v(a)"])
    rises = rising_edges(wave["time"], wave["v(a)"], 0.9)
    expected = 3e-9 + PERIOD * np.arange(100)
    assert len(rises) == 100
    assert np.max(np.abs(rises - expected)) < 1e-15
    falls = falling_edges(wave["time"], wave["v(a)"], 0.9)
    expected = 8e-9 + PERIOD * np.arange(100)
    assert len(falls) == 100
    assert np.max(np.abs(falls - expected)) < 1e-15


@pytest.mark.parametrize("kind", ["binary", "ascii"])
@pytest.mark.parametrize("vector", ["v(a)", "v(b)"])
def test_measure_counts_both_edges_of_a_known_square_wave(square_wave_files, kind, vector):
    wave = read_raw(square_wave_files[kind], [vector])
    t, v = wave["time"], wave[vector]
    assert count_edges(t, v, *WINDOW, threshold=0.9) == 2 * EDGES_IN_WINDOW
    # opening between a rise (103 ns) and a fall (108 ns): 79 rises from 113 ns and 80 falls
    # from 108 ns, so a count that took two rises in place of each period would read 158
    assert count_edges(t, v, 104e-9, 900e-9, threshold=0.9) == 159


def test_measure_binary_and_ascii_hold_the_same_vectors(square_wave_files):
    binary = read_raw(square_wave_files["binary"])
    ascii_ = read_raw(square_wave_files["ascii"])
    assert list(binary) == list(ascii_) == ["time", "v(a)", "v(b)"]
    for name in binary:
        assert len(binary[name]) == len(ascii_[name]) > 1000
        np.testing.assert_allclose(ascii_[name], binary[name], rtol=1e-13, atol=1e-25)


def test_measure_names_are_case_free(square_wave_files):
    wave = read_raw(square_wave_files["ascii"], ["V(B)"])
    assert list(wave) == ["time", "v(b)"]


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_measure_missing_vector_is_an_error(square_wave_files, kind):
    with pytest.raises(MissingVector, match=r"v\(vco\)"):
        read_raw(square_wave_files[kind], ["v(a)", "v(vco)"])
    assert issubclass(MissingVector, ValueError)


def _cuts(size: int, data_start: int, last: int, n: int = 25) -> list[int]:
    """Cut lengths: inside the header, at the data start, spread over the data, near the end."""
    spread = np.linspace(data_start, last, n).astype(int).tolist()
    return sorted({0, 10, data_start // 2, data_start - 1, data_start, *spread,
                   last - 1, last} - {size})


def _count_after_cut(path, tmp_path, length):
    cut = tmp_path / f"cut_{length}.raw"
    cut.write_bytes(path.read_bytes()[:length])
    wave = read_raw(cut, ["v(a)"])
    return count_edges(wave["time"], wave["v(a)"], *WINDOW, threshold=0.9)


def test_measure_binary_truncated_file_is_an_error(square_wave_files, tmp_path):
    path = square_wave_files["binary"]
    data = path.read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    record = 3 * 8
    assert (len(data) - start) % record == 0
    cuts = _cuts(len(data), start, len(data) - 1)
    # Whole records short, and partial records.
    cuts += [len(data) - record, len(data) - 5 * record, start + 1000 * record,
             start + 1000 * record + 12, start + 7]
    for length in cuts:
        with pytest.raises(TruncatedWaveform):
            _count_after_cut(path, tmp_path, length)


def test_measure_ascii_truncated_file_is_an_error(square_wave_files, tmp_path):
    path = square_wave_files["ascii"]
    data = path.read_bytes()
    start = data.index(b"Values:\n") + len(b"Values:\n")
    # ngspice ends the file with the last value's newline and a blank line;
    # only that blank line can go without losing data.
    assert data.endswith(b"\n\n")
    record_end = data.index(b"\n\n", start + len(data) // 2) + 2
    cuts = _cuts(len(data), start, len(data) - 2)
    # Mid-number in the last value, at a record boundary, inside a record.
    cuts += [len(data) - 3, len(data) - 10, record_end, record_end + 3, record_end - 1]
    for length in cuts:
        with pytest.raises(TruncatedWaveform):
            _count_after_cut(path, tmp_path, length)


def test_measure_ascii_file_without_its_final_blank_line_is_whole(square_wave_files, tmp_path):
    path = square_wave_files["ascii"]
    assert _count_after_cut(path, tmp_path, len(path.read_bytes()) - 1) == 2 * EDGES_IN_WINDOW


def test_measure_data_after_the_declared_points_is_an_error(square_wave_files, tmp_path):
    path = tmp_path / "long.raw"
    path.write_bytes(square_wave_files["binary"].read_bytes() + bytes(24))
    with pytest.raises(WaveformError):
        read_raw(path)


def test_measure_complex_data_is_refused(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_text(
        "Title: ac\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\n"
        "No. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tv(a)\tvoltage\n"
        "Values:\n 0\t1.0e+03,0.0e+00\n\t1.0e+00,0.0e+00\n\n"
    )
    with pytest.raises(WaveformError, match="complex"):
        read_raw(path)


def test_measure_reads_a_small_ascii_file_exactly(tmp_path):
    path = tmp_path / "small.raw"
    path.write_text(
        "Title: small\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
        "No. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tV(x)\tvoltage\n"
        "Values:\n 0\t0.0e+00\n\t-1.5e+00\n\n 1\t1.0e-09\n\t2.5e-01\n\n"
        " 2\t2.0e-09\n\t1.8e+00\n\n"
    )
    wave = read_raw(path)
    np.testing.assert_array_equal(wave["time"], [0.0, 1e-9, 2e-9])
    np.testing.assert_array_equal(wave["v(x)"], [-1.5, 0.25, 1.8])


def test_measure_edge_time_interpolates_linearly():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.0, 0.5, 1.5, 1.5])
    # 0.9 V lies 0.4 of the way from 0.5 V (t=2) to 1.5 V (t=3).
    np.testing.assert_allclose(rising_edges(t, v, 0.9, hysteresis=0.1), [2.4])


def _chattering_edge():
    """One slow rise through 0.9 V with +-30 mV ripple (60 mV peak to peak)."""
    t = np.linspace(0.0, 100e-9, 1001)
    ramp = 1.8 * np.clip((t - 20e-9) / 60e-9, 0.0, 1.0)
    ripple = 0.03 * np.sin(2 * np.pi * t / 1e-9)
    return t, ramp + ripple


def test_measure_hysteresis_counts_a_noisy_edge_once():
    t, v = _chattering_edge()
    assert len(rising_edges(t, v, 0.9, hysteresis=0.0)) > 1
    assert count_rising_edges(t, v, 0.0, 100e-9, threshold=0.9, hysteresis=0.1) == 1


def test_measure_hysteresis_needs_a_fall_below_the_lower_level():
    t = np.arange(9.0)
    # Rise, dip to 0.87 V (inside a 50 mV band), rise again, fall clear, rise.
    v = np.array([0.0, 1.0, 0.87, 1.0, 0.0, 1.0, 1.0, 0.86, 1.0])
    assert len(rising_edges(t, v, 0.9, hysteresis=0.05)) == 2
    assert len(rising_edges(t, v, 0.9, hysteresis=0.0)) == 4


def test_measure_waveform_starting_inside_the_band_has_no_first_edge():
    t = np.arange(5.0)
    v = np.array([0.88, 1.8, 0.0, 1.8, 1.8])
    np.testing.assert_allclose(rising_edges(t, v, 0.9, hysteresis=0.05), [2.5])


def test_measure_falling_edges_of_an_uneven_duty_cycle():
    # 30 % high: rises at 0.5 + 10k, falls at 3.5 + 10k
    t = np.arange(0.0, 100.0, 1.0)
    v = np.where((t % 10.0) < 1.0, 0.0, np.where((t % 10.0) < 4.0, 1.8, 0.0))
    np.testing.assert_allclose(rising_edges(t, v, 0.9), 0.5 + 10.0 * np.arange(10))
    np.testing.assert_allclose(falling_edges(t, v, 0.9), 3.5 + 10.0 * np.arange(10))
    # (2, 95]: rises at 10.5 .. 90.5 (9), falls at 3.5 .. 93.5 (10)
    assert count_rising_edges(t, v, 2.0, 95.0, threshold=0.9) == 9
    assert count_edges(t, v, 2.0, 95.0, threshold=0.9) == 19


def test_measure_edges_alternate_through_the_band():
    t = np.arange(10.0)
    # rise, dip inside the band and back, fall clear, rise to the band only, fall, rise
    v = np.array([0.0, 1.0, 0.87, 1.0, 0.0, 0.88, 0.0, 1.0, 1.0, 0.0])
    np.testing.assert_allclose(rising_edges(t, v, 0.9, hysteresis=0.05), [0.9, 6.9])
    np.testing.assert_allclose(falling_edges(t, v, 0.9, hysteresis=0.05), [3.1, 8.1])
    np.testing.assert_allclose(edges(t, v, 0.9, hysteresis=0.05), [0.9, 3.1, 6.9, 8.1])


def test_measure_window_is_open_at_start_and_closed_at_stop():
    t = np.arange(11.0)
    v = np.tile([0.0, 1.8], 6)[:11]          # edges at 0.5, 2.5, 4.5, 6.5, 8.5
    assert count_rising_edges(t, v, 2.5, 6.5, threshold=0.9) == 2   # 4.5, 6.5
    assert count_rising_edges(t, v, 2.4, 6.4, threshold=0.9) == 2   # 2.5, 4.5


@pytest.mark.parametrize("window", [(0.0, 10.5), (-0.1, 5.0), (20.0, 30.0), (5.0, 5.0), (6.0, 5.0)])
def test_measure_window_outside_the_waveform_is_an_error(window):
    t = np.arange(11.0)
    v = np.tile([0.0, 1.8], 6)[:11]
    with pytest.raises(WindowError):
        count_rising_edges(t, v, *window, threshold=0.9)
    with pytest.raises(WindowError):
        count_edges(t, v, *window, threshold=0.9)
    with pytest.raises(WindowError):
        mean_frequency(t, v, *window, threshold=0.9)


def test_measure_frequency_runs_from_first_to_last_edge_in_window():
    t = np.arange(0.0, 100.0, 0.25)
    v = np.where((t % 4.0) < 2.0, 0.0, 1.8)  # period 4 s, edges at 1.875 + 4k
    assert mean_frequency(t, v, 10.0, 90.0, threshold=0.9) == pytest.approx(0.25, rel=1e-12)


def test_measure_frequency_needs_two_edges():
    t = np.arange(11.0)
    v = np.tile([0.0, 1.8], 6)[:11]
    with pytest.raises(TooFewEdges):
        mean_frequency(t, v, 2.0, 3.0, threshold=0.9)
    with pytest.raises(TooFewEdges):
        mean_frequency(t, np.zeros(11), 0.0, 10.0, threshold=0.9)


def test_measure_decreasing_time_is_an_error():
    with pytest.raises(ValueError):
        rising_edges([0.0, 2.0, 1.0], [0.0, 1.8, 0.0], 0.9)


def test_measure_ascii_data_after_the_declared_points_is_an_error(square_wave_files, tmp_path):
    path = tmp_path / "long.raw"
    path.write_bytes(square_wave_files["ascii"].read_bytes() + b" 99999\t1.0e-06\n")
    with pytest.raises(WaveformError, match="after the"):
        read_raw(path)
