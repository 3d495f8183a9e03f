# ----------------------------------------------------------------------------
# test_twotone.py    two-tone figures of the gain-of-4 stage
# ----------------------------------------------------------------------------

import pytest

from conftest import printed_figures
from cases.filter_runs import write_fit
from cases.two_tone_runs import DECK, HEADER, transistor_run, write_simulator
from towgain import twotone
from towgain.run import RunError


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def printed(capsys, status):
    output = capsys.readouterr()
    return status, printed_figures(output.out), output.out + output.err


# transistor run

def test_post_reads_a_known_im3(tmp_path, capsys, corner):
    folder = transistor_run(tmp_path, im3_dbc=-83.0)
    status, values, _ = printed(capsys, twotone.main(["post", "--folder", str(folder)]))
    assert status == 0
    assert values["im3_dbc"] == pytest.approx(-83.0, abs=0.2)
    assert values["im2_high_dbc"] == pytest.approx(-76.0, abs=0.2)
    assert values["tone_in_mv"] == pytest.approx(31.25, rel=1e-4)
    assert values["tone_out_mv"] == pytest.approx(125.0, rel=1e-4)
    assert values["window_us"] == pytest.approx(200.0)
    assert values["drift_dbc"] < -120


def test_unsettled_start_prints_no_im3(tmp_path, capsys, corner):
    folder = transistor_run(tmp_path, start=1e-4)
    status, values, text = printed(capsys, twotone.main(["post", "--folder", str(folder)]))
    assert status == 0
    assert values["drift_dbc"] == pytest.approx(-62.0, abs=1.0)
    assert "im3_dbc" not in values and "no figure: out changes by" in text


def test_spur_off_the_pattern_is_seen(tmp_path, capsys, corner):
    folder = transistor_run(tmp_path, spur=(450e3, -120.0))
    _, values, _ = printed(capsys, twotone.main(["post", "--folder", str(folder)]))
    assert values["off_pattern_dbc"] == pytest.approx(-120.0, abs=0.5)


def test_latched_operating_point_prints_no_figure(tmp_path, capsys, corner):
    folder = transistor_run(tmp_path, resting=0.05)
    status, values, text = printed(capsys, twotone.main(["post", "--folder", str(folder)]))
    assert status == 0 and not values
    assert "out rests -950.0 mV from in" in text


# model in the same circuit

def test_model_takes_the_place_of_the_amplifier():
    text = twotone.with_model(DECK)
    assert "xfc vdd vss inp inn out1 towgain_fc" not in text and "C1 out1 vss 30f" not in text
    assert ".subckt towgain_amp vdd vss ibias inp inn out pd lp\nnmodel vdd vss ibias inp inn out pd lp towgain_amp_fit" in text
    assert ".include towgain_amp_fit.spice" in text and "xnet in sum out vss towgain_fbnet" in text
    assert ".control\npre_osdi towgain_amp.osdi\nop\n" in text
    with pytest.raises(RunError, match="no .subckt towgain_amp"):
        twotone.with_model(".control\nop\n.endc\n")


def test_fit_of_another_corner_is_refused(tmp_path):
    fit, _ = write_fit(tmp_path)
    (fit / "header.spice").write_text(HEADER.replace(".temp 27", ".temp -40"))
    with pytest.raises(RunError, match="another corner"):
        twotone.same_corner(fit, DECK)


def model(tmp_path, mode, finer=None, schematic=()):
    run = transistor_run(tmp_path / "run", schematic=schematic)
    fit, osdi = write_fit(tmp_path / "fit")
    simulator = write_simulator(tmp_path / "ngspice", mode)
    arguments = ["model", "--fit", str(fit), "--run", str(run), "--build", str(tmp_path / "build"),
                 "--osdi", str(osdi), "--simulator", str(simulator)]
    if finer:
        arguments += ["--finer", str(transistor_run(tmp_path / "finer", **finer))]
    return twotone.main(arguments)


def test_model_prints_the_three_runs(tmp_path, capsys):
    status, values, text = printed(capsys, model(tmp_path, "good"))
    assert status == 0
    assert values["transistors_im3_dbc"] == pytest.approx(-83.0, abs=0.2)
    assert values["model_im3_dbc"] == pytest.approx(-85.0, abs=0.2)
    assert values["floor_im3_dbc"] == pytest.approx(-200.0, abs=1.0)
    assert "nmodel" in (tmp_path / "build" / "linear" / "two_tone.sp").read_text()
    assert "itail=1" in (tmp_path / "build" / "linear" / "towgain_amp_fit.spice").read_text()
    assert 0 < (tmp_path / "build" / "two_tone_g4.png").stat().st_size < 150_000


def test_floor_near_the_figures_gives_no_figure(tmp_path, capsys):
    status, values, text = printed(capsys, model(tmp_path, "high floor"))
    assert status == 0
    assert "transistors_im3_dbc" not in values and "model_im3_dbc" not in values
    assert "model_im3_dbc: no figure: the floor of -95.0 dBc is within 20 dB of it" in text


@pytest.mark.parametrize("mode, reason", [("error", "Error: unknown model type"),
                                          ("redefinition", "redefinition of .subckt"),
                                          ("cold", "not at the transistors' [27.0] C")])
def test_failed_model_run_exits_2(tmp_path, capsys, mode, reason):
    status, values, text = printed(capsys, model(tmp_path, mode))
    assert status == 2
    assert "run failed" in text and reason in text


def test_finer_step_bound_that_agrees_keeps_the_figure(tmp_path, capsys):
    status, values, _ = printed(capsys, model(tmp_path, "good", finer={"im3_dbc": -83.1, "step": 2.5e-9}))
    assert status == 0
    assert values["step_change_db"] == pytest.approx(0.1, abs=0.05)
    assert values["transistors_im3_dbc"] == pytest.approx(-83.0, abs=0.2)


@pytest.mark.parametrize("finer, reason", [({"im3_dbc": -84.0, "step": 2.5e-9}, "moves by 1.0"),
                                           ({"im3_dbc": -83.0}, "not under the 5 ns")])
def test_finer_run_that_disagrees_gives_no_figure(tmp_path, capsys, finer, reason):
    status, values, text = printed(capsys, model(tmp_path, "good", finer=finer))
    assert status == 0
    assert "transistors_im3_dbc" not in values and "model_im3_dbc" in values
    assert reason in text


def test_leaf_from_its_schematic_fails(tmp_path, capsys):
    status, values, text = printed(capsys, model(tmp_path, "good", schematic=("towgain_out",)))
    assert status == 2
    assert "transistors: run failed" in text and "towgain_out not extracted from the layout" in text
    assert "transistors_im3_dbc" not in values and "model_im3_dbc" in values
