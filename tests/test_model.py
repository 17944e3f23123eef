"""Sensor model tests"""

import json
import math

import numpy as np
import pytest

from westhermsense.model import (Blocks, BlockResultError, Discharge, Model, RingCurve, hermite, load_blocks,
                                 log_regime_noise_v, match, readings_at, save_blocks, window_count)

WINDOW_S = 3.5e-6
TAU_S = 0.2e-6
TEMPS = (-40.0, 0.0, 27.0, 50.0, 85.0, 100.0, 125.0)
VS_GRID = np.linspace(0.25, 0.80, 12)


def log_discharge(temp, vdda=1.8, start=0.60, drop=0.02, tc=-1.5e-3):
    """vs = a(T) - b ln(1 + t/tau): the stack's discharge in the log regime."""
    t = np.linspace(0.0, WINDOW_S, 2001)
    a = start + tc * (temp - 27.0)
    return Discharge(temp, vdda, t, a - drop * np.log1p(t / TAU_S))


def linear_ring(temp, vdda=1.8, f0=130e6, gain=2.0):
    """f = f0 (1 + gain (vs - 0.5)), flat in temperature."""
    return RingCurve(temp, vdda, VS_GRID, f0 * (1 + gain * (VS_GRID - 0.5)))


def exact_count(temp, start=0.60, drop=0.02, tc=-1.5e-3, f0=130e6, gain=2.0):
    """The same count in closed form, two edges a period: integral of ln(1 + t/tau) is
    (tau + t) ln(1 + t/tau) - t."""
    a = start + tc * (temp - 27.0)
    log_integral = (TAU_S + WINDOW_S) * math.log1p(WINDOW_S / TAU_S) - WINDOW_S
    return 2 * f0 * ((1 + gain * (a - 0.5)) * WINDOW_S - gain * drop * log_integral)


def blocks(f0=130e6, tc=-1.5e-3, supplies=(1.71, 1.8, 1.89)):
    discharges = [log_discharge(t, tc=tc) for t in TEMPS]
    rings = [linear_ring(t, f0=f0) for t in TEMPS]
    for vdda in supplies:
        if vdda != 1.8:
            discharges.append(log_discharge(27.0, vdda=vdda, start=0.60 + 0.01 * (vdda - 1.8)))
            rings.append(linear_ring(27.0, vdda=vdda, f0=f0))
    return Blocks("tt", 1.8, tuple(discharges), tuple(rings), 250e-6, 27.0,
                  {"nfet_01v8": 3.0, "native": 4.0})


def test_count_recovers_closed_form():
    for temp in (-40.0, 27.0, 125.0):
        counted = window_count(log_discharge(temp), linear_ring(temp))
        assert counted == pytest.approx(exact_count(temp), rel=2e-5)


def test_count_takes_both_edges():
    # 100 MHz held for 3.5 us: 350 periods, 700 edges
    flat = Discharge(27.0, 1.8, np.linspace(0.0, WINDOW_S, 11), np.full(11, 0.5))
    ring = RingCurve(27.0, 1.8, VS_GRID, np.full(len(VS_GRID), 100e6))
    assert window_count(flat, ring) == pytest.approx(700.0, rel=1e-12)


def test_slope_sign_and_factor():
    slope, offset, curvature = Model(blocks()).polynomial()
    expected = 2 * 130e6 * 2.0 * -1.5e-3 * WINDOW_S
    assert slope == pytest.approx(expected, rel=1e-3)
    assert offset == pytest.approx(exact_count(27.0), rel=1e-5)
    assert abs(curvature) < 1e-6 * abs(slope)

    doubled, _, _ = Model(blocks(f0=260e6)).polynomial()
    assert doubled == pytest.approx(2 * expected, rel=1e-3)

    rising, _, _ = Model(blocks(tc=+1.5e-3)).polynomial()
    assert rising == pytest.approx(-expected, rel=1e-3)


def test_trim_of_a_straight_transfer_reads_true():
    model = Model(blocks())
    for temp, reading in readings_at(model).items():
        assert reading == pytest.approx(temp, abs=1e-3)
    assert np.max(np.abs(model.trimmed_error(np.arange(-40.0, 126.0, 5.0)))) < 1e-3


def test_supply_shift_and_spread():
    model = Model(blocks())
    # vs moves 1 mV per 100 mV of VDDA: 2 * 0.26 MHz * 3.5 us = 1.82 LSB against 2.73 LSB/degC
    assert model.supply_shift_c_per_100mv((1.71, 1.8, 1.89)) == pytest.approx(2 * 130e6 * 2.0 * 1e-3 * WINDOW_S / 2.73, rel=2e-3)
    count = exact_count(27.0)
    assert model.mismatch_sigma_c() == pytest.approx(0.05 * count / 2.73, rel=2e-3)


def test_noise_maps_through_the_gain():
    model = Model(blocks())
    # 250 uV on vs: 2 * 130 MHz * 2/V * 3.5 us * 250 uV = 0.455 LSB
    assert model.noise_c_rms() == pytest.approx(0.455 / 2.73, rel=2e-3)
    assert log_regime_noise_v(1.5, 27.0, 83e-15) == pytest.approx(1.935e-4, rel=2e-3)


def test_match_picks_the_worst_in_either_order():
    first = {-40.0: 0.5, 27.0: -1.2, 125.0: 0.3}
    second = {125.0: 0.0, 27.0: 0.0, -40.0: 0.0}
    assert match(first, second) == (27.0, pytest.approx(1.2))
    assert match(second, first) == (27.0, pytest.approx(1.2))
    with pytest.raises(BlockResultError):
        match({27.0: 1.0}, {50.0: 1.0})


def test_hermite_follows_a_smooth_curve():
    x = np.linspace(0.3, 0.7, 9)
    fine = np.linspace(0.3, 0.7, 101)
    assert np.max(np.abs(hermite(x, np.exp(x), fine) - np.exp(fine))) < 2e-5


def test_round_trip(tmp_path):
    save_blocks(blocks(), tmp_path / "blocks.json")
    again = Model(load_blocks(tmp_path / "blocks.json"))
    assert again.polynomial()[0] == pytest.approx(Model(blocks()).polynomial()[0], rel=1e-9)


def test_missing_and_garbled_results_fail(tmp_path):
    with pytest.raises(BlockResultError, match="no block results"):
        load_blocks(tmp_path / "absent.json")

    (tmp_path / "text.json").write_text("ring curve 27 degC\n")
    with pytest.raises(BlockResultError, match="not JSON"):
        load_blocks(tmp_path / "text.json")

    save_blocks(blocks(), tmp_path / "blocks.json")
    data = json.loads((tmp_path / "blocks.json").read_text())
    del data["rings"]
    (tmp_path / "norings.json").write_text(json.dumps(data))
    with pytest.raises(BlockResultError, match="rings"):
        load_blocks(tmp_path / "norings.json")

    data = json.loads((tmp_path / "blocks.json").read_text())
    data["rings"][2]["f_hz"][4] = float("nan")
    (tmp_path / "nan.json").write_text(json.dumps(data))
    with pytest.raises(BlockResultError, match="not positive"):
        load_blocks(tmp_path / "nan.json")


def test_model_refuses_what_the_blocks_do_not_cover():
    # a ring curve that stops above the discharge's lowest vs
    short = tuple(RingCurve(r.temp_c, r.vdda_v, r.vs_v[4:], r.f_hz[4:]) for r in blocks().rings)
    with pytest.raises(BlockResultError, match="outside"):
        Model(Blocks("tt", 1.8, blocks().discharges, short, 1e-4, 27.0, {}))

    # a temperature with no ring curve
    with pytest.raises(BlockResultError, match="0 ring curves at 50 degC"):
        Model(Blocks("tt", 1.8, blocks().discharges, tuple(r for r in blocks().rings if r.temp_c != 50.0),
                     1e-4, 27.0, {}))
