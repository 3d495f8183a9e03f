# ----------------------------------------------------------------------------
# test_post.py    bench figures from whole run folders
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import printed_figures
from cases.loops import auxiliary_runs, frequencies, one_pole, probe_runs, two_pole, two_pole_answer
from cases.runs import make_run
from cases import rawfile
from cases.traces import exponential_step, held_nodes, two_steps, wake_up
from towgain import post


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def figures(capsys, arguments):
    status = post.main(arguments)
    printed = capsys.readouterr()
    return status, printed_figures(printed.out), printed.out + printed.err


def loop_raws(stem, node, probe, response):
    frequency = frequencies()
    voltage, current = probe_runs(response(frequency))
    return [(f"{stem}_v.raw", "AC Analysis", {"frequency": frequency + 0j, node: voltage, probe: np.zeros_like(voltage)}),
            (f"{stem}_i.raw", "AC Analysis", {"frequency": frequency + 0j, node: np.zeros_like(current), probe: current})]


def test_openloop(tmp_path, capsys, corner):
    make_run(tmp_path, raws=loop_raws("loop", "v(out)", "i(vprobe)", lambda f: two_pole(f, 1e7, 1.0, 10e6)))
    status, values, _ = figures(capsys, ["openloop", "--folder", str(tmp_path)])
    unity, margin = two_pole_answer(1e7, 1.0, 10e6)
    assert status == 0
    assert values["gain_db"] == pytest.approx(140, abs=1e-3)
    assert values["ugbw_mhz"] == pytest.approx(unity / 1e6, rel=5e-3)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.3)


def test_openloop_positive_loop_prints_no_figure(tmp_path, capsys, corner):
    make_run(tmp_path, raws=loop_raws("loop", "v(out)", "i(vprobe)", lambda f: -two_pole(f, 1e3, 1.0, 10e6)))
    status, values, text = figures(capsys, ["openloop", "--folder", str(tmp_path)])
    assert status == 0 and "gain_db" not in values and "not negative" in text


def test_boost_reads_the_amplifier_not_the_loop(tmp_path, capsys, corner):
    frequency = frequencies(1e-3, 1e10, 40)
    amplifier = one_pole(frequency, 1000.0, 100e3)
    voltage, current, ref, reg = auxiliary_runs(amplifier, follower=0.8)
    raws = loop_raws("loop", "v(out)", "i(vprobe)", lambda f: two_pole(f, 1e7, 1.0, 200e6))
    raws += [("aux_v.raw", "AC Analysis", {"frequency": frequency + 0j, "v(aux)": voltage, "i(vaux)": 0 * voltage,
                                            "v(xdut.sp_l)": ref, "v(xdut.sp_r)": reg}),
             ("aux_i.raw", "AC Analysis", {"frequency": frequency + 0j, "v(aux)": 0 * current, "i(vaux)": current})]
    make_run(tmp_path, raws=raws)
    status, values, _ = figures(capsys, ["boost", "--folder", str(tmp_path), "--ref", "xdut.sp_l", "--reg", "xdut.sp_r"])
    own = np.sqrt(1000.0 ** 2 - 1) * 100e3
    assert status == 0
    assert values["ugf_mhz"] == pytest.approx(own / 1e6, rel=5e-3)
    assert values["loop_ugf_mhz"] == pytest.approx(0.8 * own / 1e6, rel=5e-3)
    assert values["ugf_ratio"] == pytest.approx(own / (values["gbw_mhz"] * 1e6), rel=1e-5)
    assert values["pm_deg"] == pytest.approx(90, abs=0.5)


def step_raws(out, time, lower="v(xdut.xamp.sp_l)", behind=0.0005):
    """Raw file of a two-edge step; the in pin sits behind the source resistance, so it moves with out by `behind`."""
    edge = np.clip((time - 1.001e-6) / 5e-9, 0, 1) - np.clip((time - 2.501e-6) / 5e-9, 0, 1)
    pin = 0.9375 + 0.125 * edge - behind * (out - 1.0)
    folds = {"v(xdut.xamp.sp_l)": np.full_like(time, 1.5), "v(xdut.xamp.sp_r)": np.full_like(time, 1.5)}
    folds[lower] = 1.5 - 0.2 * np.exp(-((time - 1.1e-6) / 20e-9) ** 2)
    return [("step.raw", "Transient Analysis", {"time": time, "v(out)": out, "v(in)": pin, **folds})], pin


@pytest.mark.parametrize("lower", ["v(xdut.xamp.sp_l)", "v(xdut.xamp.sp_r)"])
def test_step_takes_the_lower_fold_node_in_either_order(tmp_path, capsys, corner, lower):
    time, out = two_steps(50e-9, 50e-9)
    raws, pin = step_raws(out, time, lower)
    make_run(tmp_path, raws=raws)
    status, values, _ = figures(capsys, ["step", "--folder", str(tmp_path), "--edges", "1e-6,2.5e-6"])
    assert status == 0
    assert values["sp_min_v"] == pytest.approx(1.3, abs=1e-3)
    fall = (out[time < 2.5e-6][-1] - out[0]) / (pin[time < 2.5e-6][-1] - pin[0])
    assert values["gain_fall"] == pytest.approx(fall, rel=1e-4)
    assert values["settle_ns"] == pytest.approx(50 * np.log(1e4), rel=5e-3)


@pytest.mark.parametrize("fall, rise", [(40e-9, 80e-9), (80e-9, 40e-9)])
def test_step_prints_the_slower_edge_in_either_order(tmp_path, capsys, corner, fall, rise):
    time, out = two_steps(fall, rise)
    raws, _ = step_raws(out, time)
    make_run(tmp_path, raws=raws)
    status, values, _ = figures(capsys, ["step", "--folder", str(tmp_path), "--edges", "1e-6,2.5e-6"])
    assert status == 0
    assert values["settle_fall_ns"] == pytest.approx(fall * 1e9 * np.log(1e4), rel=5e-3)
    assert values["settle_rise_ns"] == pytest.approx(rise * 1e9 * np.log(1e4), rel=5e-3)
    assert values["settle_ns"] == pytest.approx(max(fall, rise) * 1e9 * np.log(1e4), rel=5e-3)


@pytest.mark.parametrize("wrong", ["fall", "rise"])
def test_step_gain_error_is_the_worse_edge_in_either_order(tmp_path, capsys, corner, wrong):
    time, out = two_steps(30e-9, 30e-9)
    # one edge moves 0.1% more or less than the other
    if wrong == "fall":
        out = np.where(time < 1e-6, out + 0.0005, out)
    else:
        out = np.where(time >= 2.5e-6, out - 0.0005, out)
    raws, pin = step_raws(out, time, behind=0)
    make_run(tmp_path, raws=raws)
    status, values, _ = figures(capsys, ["step", "--folder", str(tmp_path), "--edges", "1e-6,2.5e-6"])
    before, low, high = time < 1e-6, (time >= 2.2e-6) & (time < 2.5e-6), time >= 3.7e-6
    gains = [(out[low].mean() - out[before].mean()) / (pin[low].mean() - pin[before].mean()),
             (out[high].mean() - out[low].mean()) / (pin[high].mean() - pin[low].mean())]
    errors = [abs(gain / -4 - 1) * 100 for gain in gains]
    assert status == 0
    assert max(errors) > 0.09 and min(errors) < 0.03
    assert values["gain_error_pct"] == pytest.approx(max(errors), rel=5e-3)


def test_step_that_never_rises_prints_no_figure(tmp_path, capsys, corner):
    time, out = exponential_step(50e-9, stop=4e-6)
    raws, _ = step_raws(out, time)
    make_run(tmp_path, raws=raws)
    status, values, text = figures(capsys, ["step", "--folder", str(tmp_path), "--edges", "1e-6,2.5e-6"])
    assert status == 0 and "settle_ns" not in values and "no figure" in text


def test_supply_with_swapped_sign_cannot_be_read(tmp_path, capsys, corner):
    time = np.linspace(0, 3e-6, 301)
    make_run(tmp_path, raws=[("supply.raw", "Transient Analysis",
                              {"time": time, "i(vdd)": np.full_like(time, 3e-4), "v(vdd)": np.full_like(time, 1.8)})])
    status, values, text = figures(capsys, ["supply", "--folder", str(tmp_path)])
    assert status == 2 and "idd_ua" not in values and "swapped" in text


def test_ideal_element_in_a_leaf_is_refused(tmp_path, capsys, corner):
    make_run(tmp_path, ideal_in="towgain_boost_p",
             raws=loop_raws("loop", "v(out)", "i(vprobe)", lambda f: two_pole(f, 1e7, 1.0, 10e6)))
    status, values, text = figures(capsys, ["openloop", "--folder", str(tmp_path)])
    assert status == 2 and not values and "towgain_boost_p holds 'E1'" in text


def test_wrong_temperature_is_refused(tmp_path, capsys, corner):
    make_run(tmp_path, temp=85.0, raws=loop_raws("loop", "v(out)", "i(vprobe)", lambda f: two_pole(f, 1e7, 1.0, 10e6)))
    status, values, text = figures(capsys, ["openloop", "--folder", str(tmp_path)])
    assert status == 2 and "not 27 C" in text


def test_truncated_raw_in_a_run_is_refused(tmp_path, capsys, corner):
    make_run(tmp_path, raws=loop_raws("loop", "v(out)", "i(vprobe)", lambda f: two_pole(f, 1e7, 1.0, 10e6)))
    path = tmp_path / "loop_i.raw"
    path.write_bytes(path.read_bytes()[:-100])
    status, values, text = figures(capsys, ["openloop", "--folder", str(tmp_path)])
    assert status == 2 and not values and "truncated" in text


# ----------------------------------------------------------------------------
# Power-down and wake-up
# ----------------------------------------------------------------------------

def powerdown_run(folder, supply=-0.3e-6, pin=0.2e-6, op_held=None):
    time = np.linspace(0, 3e-6, 301)
    asleep = np.ones_like(time, dtype=bool)
    columns = {"time": time, "i(vdd)": np.full_like(time, supply), "i(vpin)": np.full_like(time, pin),
               "v(vdd)": np.full_like(time, 1.8), "v(bias)": np.full_like(time, 1.8), **held_nodes(asleep)}
    make_run(folder, raws=[("powerdown.raw", "Transient Analysis", columns)])
    point = {name: values[:1] for name, values in held_nodes(np.ones(1, dtype=bool)).items()}
    point.update(op_held or {})
    rawfile.write(folder / "op.raw", "Operating Point", {"v(vdd)": [1.8], **point})


def test_powerdown_adds_the_supply_and_the_pin(tmp_path, capsys, corner):
    powerdown_run(tmp_path)
    status, values, _ = figures(capsys, ["powerdown", "--folder", str(tmp_path)])
    assert status == 0
    assert values["idd_pd_na"] == pytest.approx(300, rel=1e-6)
    assert values["pin_pd_na"] == pytest.approx(200, rel=1e-6)
    assert values["pd_current_na"] == pytest.approx(500, rel=1e-6)


def test_powerdown_with_swapped_supply_sign_cannot_be_read(tmp_path, capsys, corner):
    powerdown_run(tmp_path, supply=0.3e-6)
    status, values, text = figures(capsys, ["powerdown", "--folder", str(tmp_path)])
    assert status == 2 and "pd_current_na" not in values and "swapped" in text


def test_powerdown_with_a_bias_line_off_its_rail_prints_no_figure(tmp_path, capsys, corner):
    powerdown_run(tmp_path, op_held={"v(xdut.xamp.vbp)": [1.70]})
    status, values, text = figures(capsys, ["powerdown", "--folder", str(tmp_path)])
    assert status == 0 and "pd_current_na" not in values and "vbp at 1.700 V" in text


WAKE = ["wakeup", "--falls", "0.5e-6,8.005e-6", "--sleep", "6e-6"]


@pytest.mark.parametrize("first, second", [(100e-9, 150e-9), (150e-9, 100e-9)])
def test_wakeup_prints_the_slower_start_in_either_order(tmp_path, capsys, corner, first, second):
    time, out, asleep = wake_up(first, second)
    make_run(tmp_path, raws=[("wakeup.raw", "Transient Analysis", {"time": time, "v(out)": out, **held_nodes(asleep)})])
    point = {name: values[:1] for name, values in held_nodes(np.ones(1, dtype=bool)).items()}
    rawfile.write(tmp_path / "op.raw", "Operating Point", {"v(vdd)": [1.8], **point})
    status, values, _ = figures(capsys, ["--folder", str(tmp_path), *WAKE])
    assert status == 0
    assert values["wake_first_us"] == pytest.approx(first * np.log(100) * 1e6, rel=5e-3)
    assert values["wake_second_us"] == pytest.approx(second * np.log(100) * 1e6, rel=5e-3)
    assert values["wakeup_us"] == pytest.approx(max(first, second) * np.log(100) * 1e6, rel=5e-3)


@pytest.mark.parametrize("depths", [(0.08, 0.3), (0.3, 0.08)])
def test_wakeup_prints_the_wider_swing_in_either_order(tmp_path, capsys, corner, depths):
    time, out, asleep = wake_up(100e-9, 150e-9, depths=depths)
    make_run(tmp_path, raws=[("wakeup.raw", "Transient Analysis", {"time": time, "v(out)": out, **held_nodes(asleep)})])
    point = {name: values[:1] for name, values in held_nodes(np.ones(1, dtype=bool)).items()}
    rawfile.write(tmp_path / "op.raw", "Operating Point", {"v(vdd)": [1.8], **point})
    status, values, _ = figures(capsys, ["--folder", str(tmp_path), *WAKE])
    assert status == 0
    assert values["wake_swing_mv"] == pytest.approx(300, rel=1e-3)


def test_wakeup_from_a_node_that_the_switches_lost_prints_no_figure(tmp_path, capsys, corner):
    time, out, asleep = wake_up(100e-9, 100e-9)
    nodes = held_nodes(asleep)
    nodes["v(xdut.xamp.gn)"] = np.where(asleep & (time > 6e-6), 0.1, nodes["v(xdut.xamp.gn)"])
    make_run(tmp_path, raws=[("wakeup.raw", "Transient Analysis", {"time": time, "v(out)": out, **nodes})])
    point = {name: values[:1] for name, values in held_nodes(np.ones(1, dtype=bool)).items()}
    rawfile.write(tmp_path / "op.raw", "Operating Point", {"v(vdd)": [1.8], **point})
    status, values, text = figures(capsys, ["--folder", str(tmp_path), *WAKE])
    assert status == 0 and "wakeup_us" not in values
    assert "after power-down entered from the active state, gn at 0.100 V" in text


def test_wakeup_that_ends_away_from_vcm_prints_no_figure(tmp_path, capsys, corner):
    time, out, asleep = wake_up(100e-9, 100e-9)
    out = np.where(time > 8.005e-6, out - 0.02, out)
    make_run(tmp_path, raws=[("wakeup.raw", "Transient Analysis", {"time": time, "v(out)": out, **held_nodes(asleep)})])
    point = {name: values[:1] for name, values in held_nodes(np.ones(1, dtype=bool)).items()}
    rawfile.write(tmp_path / "op.raw", "Operating Point", {"v(vdd)": [1.8], **point})
    status, values, text = figures(capsys, ["--folder", str(tmp_path), *WAKE])
    assert status == 0 and "wakeup_us" not in values and "wake-up second" in text and "from vcm" in text


def mode_switch_trace(tau_rise, tau_fall, depths=(0.04, 0.03), stop=8.5e-6, step=5e-9):
    """out after lp rises at 0.5 us and falls at 4.5 us, each recovery an exponential from depth off vcm."""
    time = np.arange(0, stop + step / 2, step)
    out = np.full_like(time, 1.0)
    for at, until, tau, depth in ((0.5e-6, 4.5e-6, tau_rise, depths[0]), (4.5e-6, stop + step, tau_fall, -depths[1])):
        after = (time >= at) & (time < until)
        out[after] = 1.0 - depth * np.exp(-(time[after] - at) / tau)
    return {"time": time, "v(out)": out, "v(xdut.xamp.gp)": np.full_like(time, 0.95),
            "v(xdut.xamp.gn)": np.full_like(time, 1.08)}


@pytest.mark.parametrize("rise, fall", [(80e-9, 60e-9), (60e-9, 80e-9)])
def test_mode_switch_prints_the_slower_recovery_and_the_excursion(tmp_path, capsys, corner, rise, fall):
    make_run(tmp_path, raws=[("mode_switch.raw", "Transient Analysis", mode_switch_trace(rise, fall))])
    status, values, _ = figures(capsys, ["mode_switch", "--folder", str(tmp_path)])
    assert status == 0
    assert values["recovery_rise_us"] == pytest.approx(rise * np.log(40) * 1e6, rel=5e-3)
    assert values["recovery_fall_us"] == pytest.approx(fall * np.log(30) * 1e6, rel=5e-3)
    assert values["recovery_us"] == pytest.approx(max(rise * np.log(40), fall * np.log(30)) * 1e6, rel=5e-3)
    assert values["excursion_mv"] == pytest.approx(40, rel=1e-3)


def test_mode_switch_with_a_railed_auxiliary_amplifier_prints_no_figure(tmp_path, capsys, corner):
    trace = mode_switch_trace(80e-9, 60e-9)
    trace["v(xdut.xamp.gn)"] = np.where(trace["time"] > 0.6e-6, 0.05, trace["v(xdut.xamp.gn)"])
    make_run(tmp_path, raws=[("mode_switch.raw", "Transient Analysis", trace)])
    status, values, text = figures(capsys, ["mode_switch", "--folder", str(tmp_path)])
    assert status == 0 and "recovery_us" not in values
    assert "lp rise" in text and "gn ends at 0.050 V" in text
