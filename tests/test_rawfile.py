import numpy as np
import pytest

from clinicfold.rawfile import RawFileError, read_raw, write_raw


def header(flags="real", names=("time", "v(out)"), points=3, data_line="Binary:", drop=None):
    lines = [
        "Title: synthetic",
        "Date: none",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append(data_line)
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    return ("\n".join(lines) + "\n").encode("ascii")


TIME = np.array([0.0, 1e-11, 2e-11])
VOLTS = np.array([0.5, -0.25, 1.75e-3])
ASCII_REAL = b"""\
 0\t0.000000000000000e+00
\t5.000000000000000e-01

 1\t1.000000000000000e-11
\t-2.500000000000000e-01

 2\t2.000000000000000e-11
\t1.750000000000000e-03

"""


# ROUND TRIPS

def test_binary_real(tmp_path):
    path = tmp_path / "real.raw"
    body = np.column_stack([TIME, VOLTS]).astype("<f8").tobytes()
    path.write_bytes(header() + body)
    vectors = read_raw(path)
    assert list(vectors) == ["time", "v(out)"]
    np.testing.assert_array_equal(vectors["time"], TIME)
    np.testing.assert_array_equal(vectors["v(out)"], VOLTS)


def test_ascii_real(tmp_path):
    path = tmp_path / "real.raw"
    path.write_bytes(header(data_line="Values:") + ASCII_REAL)
    vectors = read_raw(path)
    np.testing.assert_array_equal(vectors["time"], TIME)
    np.testing.assert_array_equal(vectors["v(out)"], VOLTS)


def test_binary_complex(tmp_path):
    frequency = np.array([1e9, 2e9])
    gain = np.array([0.9 - 0.3j, -0.1 + 0.7j])
    # Each complex value is stored as real then imaginary part
    body = np.array([1e9, 0, 0.9, -0.3, 2e9, 0, -0.1, 0.7], dtype="<f8").tobytes()
    path = tmp_path / "ac.raw"
    path.write_bytes(header("complex", ("frequency", "v(a)"), 2) + body)
    vectors = read_raw(path)
    assert np.iscomplexobj(vectors["v(a)"])
    np.testing.assert_array_equal(vectors["frequency"], frequency)
    np.testing.assert_array_equal(vectors["v(a)"], gain)


def test_ascii_complex(tmp_path):
    body = (b" 0\t1.0e+09,0.0e+00\n\t9.0e-01,-3.0e-01\n\n"
            b" 1\t2.0e+09,0.0e+00\n\t-1.0e-01,7.0e-01\n\n")
    path = tmp_path / "ac.raw"
    path.write_bytes(header("complex", ("frequency", "v(a)"), 2, "Values:") + body)
    vectors = read_raw(path)
    np.testing.assert_array_equal(vectors["v(a)"], [0.9 - 0.3j, -0.1 + 0.7j])


@pytest.mark.parametrize("binary", [True, False])
def test_writer_round_trip(tmp_path, binary):
    path = tmp_path / "written.raw"
    written = {"frequency": np.array([1e9, 1.5e9, 2e9]) + 0j,
               "inoise_spectrum": np.array([1e-9, 2e-9, 3e-9]) * (1 + 0.5j)}
    write_raw(path, written, binary=binary)
    vectors = read_raw(path)
    for name, value in written.items():
        np.testing.assert_allclose(vectors[name], value, rtol=1e-14)


def test_only_first_plot(tmp_path):
    path = tmp_path / "two.raw"
    first = header() + np.column_stack([TIME, VOLTS]).astype("<f8").tobytes()
    second = header(names=("frequency", "onoise_total"), points=1) + np.zeros(2).tobytes()
    path.write_bytes(first + second)
    assert list(read_raw(path)) == ["time", "v(out)"]


@pytest.mark.parametrize("binary", [True, False])
def test_plot_without_axis(tmp_path, binary):
    path = tmp_path / "total.raw"
    written = {"inoise_total": np.array([2.5e-6]), "onoise_total": np.array([7.5e-6])}
    write_raw(path, written, binary=binary, plotname="Integrated Noise")
    vectors = read_raw(path)
    assert list(vectors) == list(written)
    np.testing.assert_array_equal(vectors["onoise_total"], written["onoise_total"])


def test_time_as_stored(tmp_path):
    # spicelib's get_wave() returns the absolute value of a time axis, an LTspice workaround
    path = tmp_path / "time.raw"
    write_raw(path, {"time": np.array([-1e-12, 0.0, 1e-12]), "v(out)": VOLTS})
    np.testing.assert_array_equal(read_raw(path)["time"], [-1e-12, 0.0, 1e-12])


# DAMAGED FILES

def test_truncated_binary(tmp_path):
    path = tmp_path / "short.raw"
    body = np.column_stack([TIME, VOLTS]).astype("<f8").tobytes()
    path.write_bytes(header() + body[:-8])
    with pytest.raises(RawFileError, match="expected 48"):
        read_raw(path)


def test_truncated_ascii(tmp_path):
    path = tmp_path / "short.raw"
    path.write_bytes(header(data_line="Values:") + ASCII_REAL[:-30])
    with pytest.raises(RawFileError, match="expected 9"):
        read_raw(path)


def test_missing_points_line(tmp_path):
    path = tmp_path / "nopoints.raw"
    body = np.column_stack([TIME, VOLTS]).astype("<f8").tobytes()
    path.write_bytes(header(drop="No. Points") + body)
    with pytest.raises(RawFileError, match="No. Points"):
        read_raw(path)


def test_header_without_data_line(tmp_path):
    path = tmp_path / "headonly.raw"
    path.write_bytes(header()[:-len(b"Binary:\n")])
    with pytest.raises(RawFileError, match="header ends"):
        read_raw(path)


def test_variable_count_mismatch(tmp_path):
    path = tmp_path / "count.raw"
    text = header(data_line="Values:").replace(b"No. Variables: 2", b"No. Variables: 3")
    path.write_bytes(text + ASCII_REAL)
    with pytest.raises(RawFileError, match="No. Variables"):
        read_raw(path)


@pytest.mark.parametrize("body, message", [
    (ASCII_REAL.replace(b"-2.500000000000000e-01", b"-2.5e-01x"), "bad value"),
    (ASCII_REAL.replace(b" 1\t", b" 7\t"), "point index"),
    (ASCII_REAL + b" 3\t1.0\n\t2.0\n", "expected 9"),
])
def test_garbled_ascii(tmp_path, body, message):
    path = tmp_path / "garbled.raw"
    path.write_bytes(header(data_line="Values:") + body)
    with pytest.raises(RawFileError, match=message):
        read_raw(path)


def test_stray_bytes_after_binary(tmp_path):
    path = tmp_path / "stray.raw"
    body = np.column_stack([TIME, VOLTS]).astype("<f8").tobytes()
    path.write_bytes(header() + body + b"\x00\x01junk")
    with pytest.raises(RawFileError, match="stray"):
        read_raw(path)


def test_garbage_file(tmp_path):
    path = tmp_path / "garbage.raw"
    path.write_bytes(b"this is not a raw file\n" + bytes(range(256)))
    with pytest.raises(RawFileError):
        read_raw(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


def test_no_title_line(tmp_path):
    path = tmp_path / "untitled.raw"
    body = np.column_stack([TIME, VOLTS]).astype("<f8").tobytes()
    path.write_bytes(header().replace(b"Title: synthetic\n", b"") + body)
    with pytest.raises(RawFileError, match="Title"):
        read_raw(path)


def test_unknown_flags(tmp_path):
    path = tmp_path / "flags.raw"
    body = np.column_stack([TIME, VOLTS]).astype("<f8").tobytes()
    path.write_bytes(header(flags="double") + body)
    with pytest.raises(RawFileError, match="unknown Flags"):
        read_raw(path)


def test_repeated_name(tmp_path):
    path = tmp_path / "twice.raw"
    path.write_bytes(header(names=("time", "time"), data_line="Values:") + ASCII_REAL)
    with pytest.raises(RawFileError, match="repeated"):
        read_raw(path)


def test_short_plot_before_the_next(tmp_path):
    path = tmp_path / "short_then_next.raw"
    body = np.column_stack([TIME, VOLTS]).astype("<f8").tobytes()
    second = header(names=("frequency", "onoise_total"), points=1) + np.zeros(2).tobytes()
    path.write_bytes(header() + body[:-8] + second)
    with pytest.raises(RawFileError, match="stray"):
        read_raw(path)


def test_non_text_byte_in_values(tmp_path):
    path = tmp_path / "byte.raw"
    body = ASCII_REAL.replace(b"5.000000000000000e-01", b"5.000000000000000e-01\xff")
    path.write_bytes(header(data_line="Values:") + body)
    with pytest.raises(RawFileError, match="non-text"):
        read_raw(path)


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_non_finite_value(tmp_path, value):
    path = tmp_path / "nan.raw"
    body = np.column_stack([TIME, [0.5, value, 1.0]]).astype("<f8").tobytes()
    path.write_bytes(header() + body)
    with pytest.raises(RawFileError, match="non-finite"):
        read_raw(path)
