# ----------------------------------------------------------------------------
# test_curves.py    datasheet plots from synthetic run folders
# ----------------------------------------------------------------------------

import re

import pytest

from cases.loops import frequencies, probe_runs, two_pole, two_pole_answer
from cases.runs import make_run
from towgain import curves

LOOP = (1e7, 1.0, 10e6)


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "runs" / "openloop" / "spec" / "openloop" / "tt"
    folder.mkdir(parents=True)
    frequency = frequencies()
    voltage, current = probe_runs(two_pole(frequency, *LOOP))
    make_run(folder, raws=[
        ("loop_v.raw", "AC Analysis", {"frequency": frequency + 0j, "v(out)": voltage, "i(vprobe)": 0 * voltage}),
        ("loop_i.raw", "AC Analysis", {"frequency": frequency + 0j, "v(out)": 0 * current, "i(vprobe)": current})])
    deck = folder / "run.sp"
    deck.write_text("* run at tt, 1.8 V, 27 C\n" + deck.read_text())
    return tmp_path / "runs", folder


def test_openloop_plot_is_written_and_small(tmp_path, runs, capsys):
    status = curves.main(["openloop", "--runs", str(runs[0]), "--out", str(tmp_path / "png")])
    plot = tmp_path / "png" / "openloop.png"
    assert status == 0
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 10_000 < plot.stat().st_size < 150_000
    unity, margin = two_pole_answer(*LOOP)
    printed = re.search(r"GBW (\S+) MHz, PM (\S+) deg", capsys.readouterr().out)
    assert float(printed[1]) == pytest.approx(unity / 1e6, rel=5e-3)
    assert float(printed[2]) == pytest.approx(margin, abs=0.3)


def test_missing_raw_file_fails_without_a_plot(tmp_path, runs, capsys):
    (runs[1] / "loop_i.raw").unlink()
    status = curves.main(["openloop", "--runs", str(runs[0]), "--out", str(tmp_path / "png")])
    assert status == 1
    assert "loop_i.raw: the deck wrote no such raw file" in capsys.readouterr().err
    assert not (tmp_path / "png").exists()


def test_truncated_raw_file_fails(tmp_path, runs, capsys):
    raw = runs[1] / "loop_v.raw"
    raw.write_bytes(raw.read_bytes()[:-100])
    assert curves.main(["openloop", "--runs", str(runs[0]), "--out", str(tmp_path / "png")]) == 1
    assert "truncated" in capsys.readouterr().err


def test_missing_filter_record_fails(tmp_path, capsys):
    status = curves.main(["filter", "--records", str(tmp_path), "--out", str(tmp_path / "png")])
    assert status == 1
    assert "filter_ac_tt.csv: no filter record" in capsys.readouterr().err


def test_openloop_lp_plot_draws_both_modes(tmp_path, runs, capsys):
    lp = runs[0] / "openloop_lp" / "spec" / "openloop" / "tt_lp_1.0"
    lp.mkdir(parents=True)
    frequency = frequencies()
    voltage, current = probe_runs(two_pole(frequency, 1e7, 1.0, 5e6))
    make_run(lp, raws=[
        ("loop_v.raw", "AC Analysis", {"frequency": frequency + 0j, "v(out)": voltage, "i(vprobe)": 0 * voltage}),
        ("loop_i.raw", "AC Analysis", {"frequency": frequency + 0j, "v(out)": 0 * current, "i(vprobe)": current})])
    deck = lp / "run.sp"
    deck.write_text("* run at tt, 1.8 V, 27 C\n" + deck.read_text())
    status = curves.main(["openloop_lp", "--runs", str(runs[0]), "--out", str(tmp_path / "png")])
    assert status == 0 and (tmp_path / "png" / "openloop_lp.png").stat().st_size < 150_000
    printed = re.findall(r"(full power|lp high) GBW (\S+) MHz", capsys.readouterr().out)
    assert [mode for mode, _ in printed] == ["full power", "lp high"]
    assert float(printed[1][1]) == pytest.approx(two_pole_answer(1e7, 1.0, 5e6)[0] / 1e6, rel=5e-3)


def test_openloop_lp_plot_without_its_lp_run_fails(tmp_path, runs, capsys):
    assert curves.main(["openloop_lp", "--runs", str(runs[0]), "--out", str(tmp_path / "png")]) == 1
    assert "openloop_lp/spec/openloop: no run at tt" in capsys.readouterr().err


def test_full_power_run_is_taken_beside_the_lp_run_of_one_sim(tmp_path, runs, capsys):
    import shutil
    shutil.copytree(runs[1], runs[1].with_name("tt_lp_1"))
    assert curves.main(["openloop", "--runs", str(runs[0]), "--out", str(tmp_path / "png")]) == 0
    shutil.copytree(runs[1], runs[1].with_name("tt_shared_1"))
    shutil.rmtree(runs[1])
    assert curves.main(["openloop", "--runs", str(runs[0]), "--out", str(tmp_path / "png")]) == 1
    assert "2 runs at tt (tt_lp_1, tt_shared_1)" in capsys.readouterr().err
