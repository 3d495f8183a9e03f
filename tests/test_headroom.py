# ----------------------------------------------------------------------------
# test_headroom.py    least margin of a headroom record
# ----------------------------------------------------------------------------

from towgain import headroom

RECORD = """\
$ signoff sim signoff/towgain.toml headroom --schematic --corner tt
headroom tt: source_l_v=0.0996, mirror_r_v=0.1039, gm1_us=800.16
exit status 0

$ signoff sim signoff/towgain.toml headroom --schematic --corner fast_cold --at lp=1
headroom fast_cold lp=1.0: source_l_v=0.0873, mirror_r_v=0.0594, gm1_us=500.74
exit status 0
"""


def test_least_margin_of_each_mode():
    found = headroom.margins(RECORD)
    assert min(found["full"]) == (0.0996, "source_l_v", "tt")
    assert min(found["lp"]) == (0.0594, "mirror_r_v", "fast_cold")
    assert all(name != "gm1_us" for values in found.values() for _, name, _ in values)


def test_a_margin_under_the_least_fails(tmp_path, capsys):
    record = tmp_path / "headroom.txt"
    record.write_text(RECORD)
    assert headroom.main([str(record)]) == 0
    assert headroom.main([str(record), "--least", "0.06"]) == 1
    assert "least margin, lp: 59.4 mV, mirror_r_v at fast_cold (under 60 mV)" in capsys.readouterr().out


def test_a_record_without_headroom_lines_cannot_be_read(tmp_path, capsys):
    record = tmp_path / "headroom.txt"
    record.write_text("$ make\nexit status 2\n")
    assert headroom.main([str(record)]) == 2
    assert "holds no headroom line" in capsys.readouterr().err
