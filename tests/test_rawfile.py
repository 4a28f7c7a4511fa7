import numpy as np
import pytest

from iguana.rawfile import RawFileError, read_plot, read_raw
import casefiles

CASES = casefiles.CASES
R, C = 1e3, 1e-9


def copy_with(tmp_path, name, old, new):
    data = (CASES / name).read_bytes()
    assert old in data
    path = tmp_path / name
    path.write_bytes(data.replace(old, new, 1))
    return path


# GOOD FILES
@pytest.mark.parametrize("kind", ["ascii", "binary"])
def test_transient_matches_rc_step(kind):
    plot = read_plot(CASES / f"rc_tran_{kind}.raw")
    assert plot.name == "Transient Analysis"
    assert plot.flags == "real"
    assert list(plot.vectors) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert plot.scale_name == "time"
    assert plot.scale.size == 98

    time = plot.scale
    settled = time > 50e-9
    expected = 1 - np.exp(-(time[settled] - 0.5e-9) / (R * C))
    assert np.allclose(plot["V(OUT)"][settled], expected, atol=5e-4)


@pytest.mark.parametrize("kind", ["ascii", "binary"])
def test_ac_matches_rc_response(kind):
    plot = read_plot(CASES / f"rc_ac_{kind}.raw")
    assert plot.name == "AC Analysis"
    assert plot.is_complex
    assert plot.scale.dtype == float
    assert plot.scale[0] == pytest.approx(1e3)
    assert plot.scale[-1] == pytest.approx(1e7)

    response = 1 / (1 + 2j * np.pi * plot.scale * R * C)
    assert np.allclose(plot["v(out)"], response, rtol=1e-9)
    assert np.allclose(plot["i(v1)"], -(1 - response) / R, rtol=1e-9)


@pytest.mark.parametrize("analysis", ["tran", "ac"])
def test_ascii_and_binary_agree(analysis):
    ascii_plot = read_plot(CASES / f"rc_{analysis}_ascii.raw")
    binary_plot = read_plot(CASES / f"rc_{analysis}_binary.raw")
    assert ascii_plot.vectors.keys() == binary_plot.vectors.keys()
    for name, values in binary_plot.vectors.items():
        assert np.allclose(ascii_plot[name], values, rtol=1e-14, atol=1e-300)


@pytest.mark.parametrize("kind", ["ascii", "binary"])
def test_appended_plots(kind):
    plots = read_raw(CASES / f"rc_both_{kind}.raw")
    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]
    assert np.array_equal(plots[0]["v(out)"],
                          read_plot(CASES / f"rc_tran_{kind}.raw")["v(out)"])
    assert np.array_equal(plots[1]["v(out)"],
                          read_plot(CASES / f"rc_ac_{kind}.raw")["v(out)"])


def test_plot_picked_by_name():
    plot = read_plot(CASES / "rc_both_binary.raw", name="ac analysis")
    assert plot.is_complex
    with pytest.raises(RawFileError, match="expected one plot"):
        read_plot(CASES / "rc_both_binary.raw")
    with pytest.raises(RawFileError, match="expected one plot"):
        read_plot(CASES / "rc_both_binary.raw", name="Noise Spectral Density Curves")


def test_unknown_vector_names_the_plot():
    plot = read_plot(CASES / "rc_ac_binary.raw")
    with pytest.raises(KeyError, match="v\\(in\\)"):
        plot["v(in)"]


# MISSING, EMPTY AND TRUNCATED FILES
def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


@pytest.mark.parametrize("name", ["rc_tran_binary.raw", "rc_ac_binary.raw",
                                  "rc_both_binary.raw"])
@pytest.mark.parametrize("cut", [8, 1, 500])
def test_truncated_binary(tmp_path, name, cut):
    path = tmp_path / name
    path.write_bytes((CASES / name).read_bytes()[:-cut])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize("name", ["rc_tran_ascii.raw", "rc_ac_ascii.raw",
                                  "rc_both_ascii.raw"])
def test_truncated_ascii(tmp_path, name):
    lines = (CASES / name).read_bytes().splitlines(keepends=True)
    path = tmp_path / name
    path.write_bytes(b"".join(lines[:-3]))
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_truncated_inside_header(tmp_path):
    data = (CASES / "rc_tran_binary.raw").read_bytes()
    path = tmp_path / "header.raw"
    path.write_bytes(data[:data.index(b"\nVariables:") + 1])
    with pytest.raises(RawFileError, match="ends inside the header"):
        read_raw(path)


def test_first_of_two_plots_truncated(tmp_path):
    data = (CASES / "rc_both_ascii.raw").read_bytes()
    second = data.index(b"Title:", 1)
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:second - 40] + b"\n" + data[second:])
    with pytest.raises(RawFileError):
        read_raw(path)


# GARBLED FILES
@pytest.mark.parametrize("name", ["rc_tran_ascii.raw", "rc_tran_binary.raw"])
@pytest.mark.parametrize("old, new, message", [
    (b"No. Points:", b"No. Pints:", "unknown header line"),
    (b"Flags: real", b"Flags: rael", "unexpected flags"),
    (b"Flags: real", b"Flags: real unpadded", "unpadded"),
    (b"No. Variables: 4", b"No. Variables: 5", "holds 4 variables"),
    (b"No. Variables: 4", b"No. Variables: 3", "more than the 3 variables"),
    (b"No. Variables: 4", b"No. Variables: four", "positive integer"),
    (b"No. Points: 98", b"No. Points: 0", "positive integer"),
    (b"\t2\tv(out)", b"\t7\tv(out)", "bad variable line"),
    (b"\t2\tv(out)", b"\t2\tv(in)", "appears twice"),
    (b"Plotname: Transient Analysis\n", b"", "lacks plotname"),
    (b"Date:", b"Title:", "appears twice"),
])
def test_garbled_header(tmp_path, name, old, new, message):
    with pytest.raises(RawFileError, match=message):
        read_raw(copy_with(tmp_path, name, old, new))


def test_garbled_bytes_in_binary_header(tmp_path):
    data = bytearray((CASES / "rc_ac_binary.raw").read_bytes())
    data[data.index(b"Flags")] = 0xFF
    path = tmp_path / "garbled.raw"
    path.write_bytes(bytes(data))
    with pytest.raises(RawFileError, match="unknown header line"):
        read_raw(path)


def test_trailing_bytes_after_binary_data(tmp_path):
    path = tmp_path / "tail.raw"
    path.write_bytes((CASES / "rc_tran_binary.raw").read_bytes() + b"\x00" * 16)
    with pytest.raises(RawFileError, match="unknown header line"):
        read_raw(path)


def test_extra_ascii_values(tmp_path):
    path = tmp_path / "extra.raw"
    path.write_bytes((CASES / "rc_tran_ascii.raw").read_bytes() + b"\t1.0\n")
    with pytest.raises(RawFileError, match="expected"):
        read_raw(path)


@pytest.mark.parametrize("name, old, new", [
    ("rc_tran_ascii.raw", b"\t1.000000000000000e-02\n", b"\t1.0O0000000000000e-02\n"),
    ("rc_ac_ascii.raw", b",-6.", b";-6."),
    ("rc_ac_ascii.raw", b",-6.", b" -6."),
])
def test_non_numeric_ascii_value(tmp_path, name, old, new):
    with pytest.raises(RawFileError):
        read_raw(copy_with(tmp_path, name, old, new))


def test_misnumbered_ascii_point(tmp_path):
    path = copy_with(tmp_path, "rc_tran_ascii.raw", b"\n 1\t", b"\n 2\t")
    with pytest.raises(RawFileError, match="point 1 is numbered"):
        read_raw(path)


# NON-FINITE DATA
def test_nan_rejected_unless_allowed(tmp_path):
    path = copy_with(tmp_path, "rc_tran_ascii.raw",
                     b"\t1.000000000000000e-02\n", b"\tnan\n")
    with pytest.raises(RawFileError, match="NaN"):
        read_raw(path)
    plot = read_plot(path, allow_nonfinite=True)
    assert np.isnan(plot["v(in)"][1])
    assert np.count_nonzero(np.isnan(plot["v(in)"])) == 1


def test_nan_in_binary_rejected(tmp_path):
    data = bytearray((CASES / "rc_tran_binary.raw").read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start + 8:start + 16] = np.array([np.nan], "<f8").tobytes()
    path = tmp_path / "nan.raw"
    path.write_bytes(bytes(data))
    with pytest.raises(RawFileError, match="v\\(in\\).*NaN"):
        read_raw(path)
