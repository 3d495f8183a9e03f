# ----------------------------------------------------------------------------
# test_raw.py    raw file reader on good, cut and garbled files
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from cases import rawfile
from towgain.raw import RawFileError, read, read_plot


def ac_case(path, binary):
    frequency = np.logspace(0, 6, 13)
    response = 1 / (1 + 1j * frequency / 1e3)
    return rawfile.write(path, "AC Analysis", {"frequency": frequency + 0j, "v(out)": response, "i(vprobe)": -response * 1e-3},
                         binary=binary), frequency, response


@pytest.mark.parametrize("binary", [True, False])
def test_reads_both_formats(tmp_path, binary):
    path, frequency, response = ac_case(tmp_path / "ac.raw", binary)
    plot = read_plot(path, "ac")
    assert plot.complex and plot.points == 13
    assert np.allclose(plot["frequency"].real, frequency, rtol=1e-14)
    assert np.allclose(plot["V(OUT)"], response, rtol=1e-14)


def test_reads_plots_in_order(tmp_path):
    first = tmp_path / "first.raw"
    rawfile.write(first, "Transient Analysis", {"time": [0.0, 1e-9, 2e-9], "v(out)": [0.0, 0.5, 1.0]}, binary=False)
    second = tmp_path / "second.raw"
    rawfile.write(second, "Operating Point", {"v(vdd)": [1.8]})
    both = tmp_path / "both.raw"
    both.write_bytes(first.read_bytes() + second.read_bytes())
    plots = read(both)
    assert [plot.name for plot in plots] == ["Transient Analysis", "Operating Point"]
    assert read_plot(both, "tran")["v(out)"][-1] == 1.0
    assert read_plot(both)["v(vdd)"][0] == 1.8


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("keep", [0.5, 0.9, 0.99])
def test_truncated_file_fails(tmp_path, binary, keep):
    path, _, _ = ac_case(tmp_path / "ac.raw", binary)
    blob = path.read_bytes()
    path.write_bytes(blob[:int(len(blob) * keep)])
    with pytest.raises(RawFileError, match="truncated|cut off"):
        read(path)


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: 13", b"No. Points: many", "not a number"),
    (b"Flags: complex", b"Flagz: complex", "unexpected header"),
    (b"\t1\tv(out)\tvoltage", b"\tone\tv(out)\tvoltage", "bad variable"),
])
def test_garbled_header_fails(tmp_path, old, new, message):
    path, _, _ = ac_case(tmp_path / "ac.raw", True)
    path.write_bytes(path.read_bytes().replace(old, new))
    with pytest.raises(RawFileError, match=message):
        read(path)


def test_garbled_number_fails(tmp_path):
    path, _, _ = ac_case(tmp_path / "ac.raw", False)
    text = path.read_text().split("\n")
    index = next(k for k, line in enumerate(text) if line.startswith(" 5\t"))
    text[index + 1] = "\t1.0e-01;2.0e-01"
    path.write_text("\n".join(text))
    with pytest.raises(RawFileError, match="not a number"):
        read(path)


def test_not_finite_fails(tmp_path):
    path = rawfile.write(tmp_path / "nan.raw", "Transient Analysis", {"time": [0.0, 1.0], "v(out)": [0.0, np.nan]})
    with pytest.raises(RawFileError, match="not finite"):
        read(path)


def test_empty_and_missing_fail(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read(tmp_path / "empty.raw")
    with pytest.raises(RawFileError, match="no such"):
        read(tmp_path / "absent.raw")


def test_missing_vector_fails(tmp_path):
    path, _, _ = ac_case(tmp_path / "ac.raw", True)
    with pytest.raises(RawFileError, match="no vector v\\(in\\)"):
        read_plot(path)["v(in)"]
