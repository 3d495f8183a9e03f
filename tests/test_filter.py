# ----------------------------------------------------------------------------
# test_filter.py    channel filter figures, records and failed runs
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from cases.filter_runs import butterworth, two_tones, uneven_time, write_fit, write_simulator
from towgain import filter as channel
from towgain.run import RunError


# ideal response

def test_ideal_butterworth_at_the_corner_and_at_4_mhz():
    assert channel.butterworth_db(1e6) == pytest.approx(-3.0103, abs=1e-4)
    assert channel.butterworth_db(4e6) == pytest.approx(-48.165, abs=1e-3)
    frequency = np.logspace(4, 7, 31)
    assert np.allclose(20 * np.log10(np.abs(butterworth(frequency))), channel.butterworth_db(frequency), atol=1e-3)


def test_ac_figures_of_the_ideal_response():
    frequency = np.logspace(4, 7, 301)
    found = channel.ac_figures(frequency, butterworth(frequency))
    assert found["passband_error_db"] < 1e-3
    assert found["f_3db_hz"] == pytest.approx(1e6, rel=2e-3)
    assert found["attenuation_db"] == pytest.approx(48.165, abs=0.02)


def test_ac_figures_see_a_peaking_section():
    frequency = np.logspace(4, 7, 301)
    response = butterworth(frequency, qs=(0.5412, 1.6))
    found = channel.ac_figures(frequency, response)
    inside = frequency <= 0.5e6
    error = 20 * np.log10(np.abs(response[inside])) - channel.butterworth_db(frequency[inside])
    assert found["passband_error_db"] == pytest.approx(np.max(np.abs(error)), abs=1e-9)
    assert found["passband_error_db"] > 0.25


def test_ac_without_a_corner_gives_no_figure():
    frequency = np.logspace(4, 5.5, 50)
    with pytest.raises(channel.NoFigure, match="-3 dB"):
        channel.ac_figures(frequency, butterworth(frequency))


# two tones

def test_two_tone_reads_a_known_im3():
    time = uneven_time()
    source, out = two_tones(time, im3_dbc=-60.0)
    found = channel.two_tone(time, source, out)
    assert found["levels"]["im3_low"][2] == pytest.approx(-60.0, abs=0.5)
    assert found["levels"]["im3_high"][2] == pytest.approx(-60.0, abs=0.5)
    assert found["levels"]["im3_low"][0] == pytest.approx(300e3)
    assert found["levels"]["im3_high"][0] == pytest.approx(600e3)
    assert found["tone_v"] == pytest.approx(0.25, rel=1e-4)


def test_two_tone_shows_a_product_twice_as_large():
    time = uneven_time()
    source, out = two_tones(time, im3_dbc=-60.0, scale_high=2.0)
    found = channel.two_tone(time, source, out)
    assert found["levels"]["im3_high"][2] - found["levels"]["im3_low"][2] == pytest.approx(6.02, abs=0.5)
    assert found["im3_dbc"] == pytest.approx(-53.98, abs=0.5)


def test_two_tone_refuses_tones_off_the_bins():
    time = uneven_time()
    source, out = two_tones(time, tones=(400.25e3, 500e3))
    with pytest.raises(channel.NoFigure, match="leaks"):
        channel.two_tone(time, source, out)


def test_two_tone_refuses_a_short_run():
    time = uneven_time(start=100e-6)
    source, out = two_tones(time)
    with pytest.raises(RunError, match="less than"):
        channel.two_tone(time, source, out)


def test_linear_card_loses_its_limits_in_both_modes():
    card = ("* fit\n.model towgain_amp_fit towgain_amp gm1=349e-6 itail=33e-6\n+ isrc=1e-3 isink=200e-6 vol=0.05 voh=1.7\n"
            "+ gm1_lp=170e-6 itail_lp=16e-6 isrc_lp=1e-3 isink_lp=100e-6 vol_lp=0.04 voh_lp=1.75\n")
    text = channel.linearized(card)
    assert "itail=33e-6" not in text and "isink=200e-6" not in text and "vol=0.05" not in text
    assert "itail_lp=16e-6" not in text and "isink_lp=100e-6" not in text and "voh_lp=1.75" not in text
    assert "gm1=349e-6" in text and "gm1_lp=170e-6" in text
    assert text.split("\n")[4] == ("+ itail=1 isrc=1 isink=1 vol=-1e3 voh=1e3 "
                                   "itail_lp=1 isrc_lp=1 isink_lp=1 vol_lp=-1e3 voh_lp=1e3")


# logs and whole runs

def test_log_with_an_error_fails(tmp_path):
    log = tmp_path / "filter_ac.log"
    log.write_text("Circuit: towgain channel filter\nError: no such vector v(out)\n")
    with pytest.raises(RunError, match="no such vector"):
        channel.check_log(log)
    log.write_text("Circuit: towgain channel filter\nWarning: gmin stepping failed\n")
    channel.check_log(log)


def run(tmp_path, mode):
    fit, osdi = write_fit(tmp_path / "fit")
    simulator = write_simulator(tmp_path / "ngspice", mode)
    out = tmp_path / "records"
    status = channel.main(["--fit", str(fit), "--corner", "tt", "--out", str(out), "--osdi", str(osdi),
                           "--build", str(tmp_path / "build"), "--simulator", str(simulator)])
    return status, out


def test_whole_run_writes_every_record(tmp_path):
    status, out = run(tmp_path, "good")
    assert status == 0
    ac = (out / "filter_ac_tt.csv").read_text().split("\n")
    assert ac[0].startswith("# python3 -m towgain.filter --fit") and "f_3db_mhz=1.00" in ac[0]
    assert "out rests 0.000 mV from vcm" in ac[0]
    assert 300 <= len(ac) <= 310
    tones = (out / "filter_two_tone_tt.csv").read_text()
    assert "im3_dbc=-70.0" in tones and "linear floor -120" in tones
    for name in ("filter_ac_tt.png", "filter_two_tone_tt.png"):
        assert 0 < (out / name).stat().st_size < 150_000


def test_latched_operating_point_gives_no_figure(tmp_path):
    status, out = run(tmp_path, "latched")
    assert status == 0
    first = (out / "filter_ac_tt.csv").read_text().split("\n")[0]
    assert "no figure: out rests -950.0 mV from vcm" in first and "f_3db" not in first


def test_truncated_raw_fails_and_is_recorded(tmp_path):
    status, out = run(tmp_path, "truncated")
    assert status == 2
    assert "run failed" in (out / "filter_two_tone_tt.csv").read_text().split("\n")[0]
    assert "truncated" in (out / "filter_two_tone_tt.csv").read_text()
    assert not (out / "filter_two_tone_tt.png").exists()


def test_error_in_the_log_fails_and_is_recorded(tmp_path):
    status, out = run(tmp_path, "error")
    assert status == 2
    assert "run failed: filter_ac.log: Error: unknown subckt" in (out / "filter_ac_tt.csv").read_text()


def test_missing_fit_file_fails(tmp_path, capsys):
    fit, osdi = write_fit(tmp_path / "fit")
    (fit / "towgain_amp_fit.spice").unlink()
    status = channel.main(["--fit", str(fit), "--corner", "tt", "--out", str(tmp_path / "records"),
                           "--osdi", str(osdi), "--build", str(tmp_path / "build")])
    assert status == 2
    assert "towgain_amp_fit.spice" in capsys.readouterr().err
    assert not (tmp_path / "records").exists()
