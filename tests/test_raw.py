import struct

import numpy as np
import pytest

from eisel.raw import RawFileError, read_raw

PLOTS = ["Operating Point", "AC Analysis", "Transient Analysis", "Noise Spectral Density Curves", "Integrated Noise"]


def divider_out(frequency):
    r1, r2, c1 = 1e3, 3e3, 1e-9
    return r2 / (r1 + r2 + 2j * np.pi * frequency * c1 * r1 * r2)


@pytest.fixture(params=["divider.raw", "divider.txt"])
def divider(request, divider_run):
    folder, _ = divider_run
    return read_raw(folder / request.param)


# FILES WRITTEN BY NGSPICE
def test_plots_in_file_order(divider):
    assert list(divider) == PLOTS
    assert [plot.name for plot in divider.plots] == PLOTS


def test_operating_point(divider):
    op = divider["Operating Point"]
    assert op["v(out)"][0] == pytest.approx(0.75, rel=1e-12)
    assert op["i(vin)"][0] == pytest.approx(-0.25e-3, rel=1e-12)
    assert list(op.vectors) == ["v(in)", "v(out)", "i(vin)"]


def test_ac_is_complex_and_known(divider):
    ac = divider["AC Analysis"]
    frequency = ac.scale.real
    np.testing.assert_allclose(frequency, [1e3, 10**3.5, 1e4], rtol=1e-12)
    assert np.iscomplexobj(ac["v(out)"])
    np.testing.assert_allclose(ac["V(OUT)"], divider_out(frequency), rtol=1e-9)


def test_transient_scale(divider):
    tran = divider["Transient Analysis"]
    assert tran.scale is tran.vectors["time"]
    assert tran.scale[0] == 0.0
    assert tran.scale[-1] == pytest.approx(2e-6, rel=1e-9)
    assert np.all(np.diff(tran.scale) > 0)
    assert not np.iscomplexobj(tran["v(out)"])


def test_binary_and_ascii_agree(divider_run):
    folder, _ = divider_run
    binary, ascii = read_raw(folder / "divider.raw"), read_raw(folder / "divider.txt")
    for name in PLOTS:
        assert list(binary[name].vectors) == list(ascii[name].vectors)
        for vector in binary[name].vectors:
            np.testing.assert_allclose(binary[name].vectors[vector], ascii[name].vectors[vector], rtol=1e-14)


def test_repeated_plotnames_are_kept_apart(pad_run):
    folder, _ = pad_run
    raw = read_raw(folder / "pad_6db.raw")
    assert list(raw) == ["Noise Spectral Density Curves", "Noise Spectral Density Curves (2)",
                         "Noise Spectral Density Curves (3)", "AC Analysis"]
    assert raw.plots[1] is raw["Noise Spectral Density Curves (2)"]


def test_missing_vector_is_named(divider):
    with pytest.raises(KeyError, match="v\\(nowhere\\)"):
        divider["Operating Point"]["v(nowhere)"]


# BROKEN FILES
def broken(tmp_path, data):
    path = tmp_path / "broken.raw"
    path.write_bytes(data)
    return path


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    with pytest.raises(RawFileError, match="empty"):
        read_raw(broken(tmp_path, b""))
    with pytest.raises(RawFileError, match="empty"):
        read_raw(broken(tmp_path, b"\n\n  \n"))


def test_truncated_binary(tmp_path, divider_run):
    folder, _ = divider_run
    data = (folder / "divider.raw").read_bytes()
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(broken(tmp_path, data[:-8]))
    header_end = data.index(b"Binary:\n") + len(b"Binary:\n")
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(broken(tmp_path, data[:header_end + 5]))


def test_garbled_file(tmp_path):
    with pytest.raises(RawFileError, match="unknown header line"):
        read_raw(broken(tmp_path, b"this is not a raw file\nat all\n"))
    with pytest.raises(RawFileError):
        read_raw(broken(tmp_path, bytes(range(256)) * 4))


def test_unknown_header_line(tmp_path, divider_run):
    folder, _ = divider_run
    data = (folder / "divider.txt").read_bytes().replace(b"Flags: complex", b"Flags: complex\nColour: blue", 1)
    with pytest.raises(RawFileError, match="unknown header line 'Colour: blue'"):
        read_raw(broken(tmp_path, data))


@pytest.mark.parametrize("declared", [b"No. Points: 2", b"No. Points: 4"])
def test_point_count_mismatch_in_ascii(tmp_path, divider_run, declared):
    folder, _ = divider_run
    data = (folder / "divider.txt").read_bytes().replace(b"No. Points: 3", declared, 1)
    with pytest.raises(RawFileError, match="AC Analysis"):
        read_raw(broken(tmp_path, data))


def test_point_count_mismatch_in_binary(tmp_path, divider_run):
    folder, _ = divider_run
    data = (folder / "divider.raw").read_bytes().replace(b"No. Points: 3", b"No. Points: 2", 1)
    with pytest.raises(RawFileError):
        read_raw(broken(tmp_path, data))


def test_text_where_numbers_are_expected(tmp_path, divider_run):
    folder, _ = divider_run
    data = (folder / "divider.txt").read_bytes().replace(b"7.500000000000000e-01", b"seven-point-five", 1)
    with pytest.raises(RawFileError, match="seven-point-five"):
        read_raw(broken(tmp_path, data))


def test_ascii_cut_short(tmp_path, divider_run):
    folder, _ = divider_run
    data = (folder / "divider.txt").read_bytes()
    with pytest.raises(RawFileError):
        read_raw(broken(tmp_path, data[: len(data) // 2]))


# VALUES THAT ARE NOT NUMBERS
@pytest.mark.parametrize("old, new", [
    (b"7.500000000000000e-01", b"nan"),                                      # a real value
    (b"7.499833454124152e-01,", b"inf,"),                                    # a complex value
    (b"3.162277660168379e+03,0.000000000000000e+00", b"nan,0.000000000000000e+00"),  # the frequency axis
    (b" 1\t1.000000000000000e-10", b" 1\t-inf"),                             # the time axis
])
def test_non_finite_ascii_value_is_refused(tmp_path, divider_run, old, new):
    folder, _ = divider_run
    data = (folder / "divider.txt").read_bytes()
    assert data.count(old) == 1
    with pytest.raises(RawFileError, match="NaN or infinity"):
        read_raw(broken(tmp_path, data.replace(old, new)))


@pytest.mark.parametrize("value", [1000.0, 0.75])
@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_non_finite_binary_value_is_refused(tmp_path, divider_run, value, bad):
    # 1 kHz is the first point of the AC axis, and 0.75 is v(out) at the operating point
    folder, _ = divider_run
    data = (folder / "divider.raw").read_bytes()
    assert struct.pack("<d", value) in data
    with pytest.raises(RawFileError, match="NaN or infinity"):
        read_raw(broken(tmp_path, data.replace(struct.pack("<d", value), struct.pack("<d", bad), 1)))
