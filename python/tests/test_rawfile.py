import numpy as np
import pytest

from rakebaseband.rawfile import RawFileError, read_raw, read_raw_plots


def write_binary(path, names, rows, complex_values=False):
    flags = "complex" if complex_values else "real"
    header = ["Title: test", "Date: none", "Plotname: Test plot", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    values = np.array(rows, dtype=complex if complex_values else float)
    if complex_values:
        values = np.stack([values.real, values.imag], axis=-1)
    path.write_bytes(("\n".join(header) + "\n").encode() + values.astype("<f8").tobytes())


def test_ngspice_binary_and_ascii_agree(rc_raw_files):
    binary = read_raw(rc_raw_files / "rc_ac_binary.raw")
    ascii_plot = read_raw(rc_raw_files / "rc_ac_ascii.raw")
    assert binary.complex and ascii_plot.complex
    assert binary.names == ["frequency", "v(out)"]
    np.testing.assert_allclose(binary["frequency"], ascii_plot["frequency"], rtol=1e-9)
    np.testing.assert_allclose(binary["v(out)"], ascii_plot["v(out)"], rtol=1e-6)
    # a single pole: |H| = 1 / sqrt(1 + (f/fc)^2), fc = 159.155 kHz
    frequency = binary["frequency"]
    expected = 1 / np.sqrt(1 + (frequency / 159.155e3) ** 2)
    np.testing.assert_allclose(np.abs(binary["v(out)"]), expected, rtol=1e-3)


def test_ngspice_transient(rc_raw_files):
    plot = read_raw(rc_raw_files / "rc_tran_binary.raw")
    assert not plot.complex
    assert plot.scale[0] == 0
    assert plot.scale[-1] == pytest.approx(200e-6)
    assert np.max(np.abs(plot["v(in)"])) == pytest.approx(0.5, rel=1e-3)


def test_written_values_round_trip(tmp_path):
    path = tmp_path / "two.raw"
    write_binary(path, ["time", "v(a)"], [[0.0, 1.0], [1e-9, -2.5], [2e-9, 3.25]])
    plot = read_raw(path)
    np.testing.assert_array_equal(plot["v(a)"], [1.0, -2.5, 3.25])
    np.testing.assert_array_equal(plot.scale, [0.0, 1e-9, 2e-9])


def test_two_plots(tmp_path):
    first, second = tmp_path / "a.raw", tmp_path / "b.raw"
    write_binary(first, ["time", "v(a)"], [[0.0, 1.0]])
    write_binary(second, ["time", "v(b)"], [[0.0, 2.0], [1.0, 3.0]])
    both = tmp_path / "both.raw"
    both.write_bytes(first.read_bytes() + second.read_bytes())
    plots = read_raw_plots(both)
    assert [plot.names[1] for plot in plots] == ["v(a)", "v(b)"]


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


def test_truncated_binary(rc_raw_files, tmp_path):
    data = (rc_raw_files / "rc_ac_binary.raw").read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:-40])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_truncated_ascii(rc_raw_files, tmp_path):
    lines = (rc_raw_files / "rc_ac_ascii.raw").read_text().splitlines()
    path = tmp_path / "cut.raw"
    path.write_text("\n".join(lines[:-7]) + "\n")
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_garbled_header(tmp_path):
    path = tmp_path / "text.raw"
    path.write_text("this is not a raw file\nat all\n")
    with pytest.raises(RawFileError):
        read_raw(path)


def test_garbled_ascii_number(rc_raw_files, tmp_path):
    text = (rc_raw_files / "rc_ac_ascii.raw").read_text()
    head, _, values = text.partition("Values:\n")
    values = values.replace("e+0", "x+0", 1)
    path = tmp_path / "bad.raw"
    path.write_text(head + "Values:\n" + values)
    with pytest.raises(RawFileError, match="garbled"):
        read_raw(path)


def test_not_a_number_in_binary(tmp_path):
    path = tmp_path / "nan.raw"
    write_binary(path, ["time", "v(a)"], [[0.0, float("nan")]])
    with pytest.raises(RawFileError, match="not finite"):
        read_raw(path)


def test_unknown_vector(tmp_path):
    path = tmp_path / "one.raw"
    write_binary(path, ["time", "v(a)"], [[0.0, 1.0]])
    with pytest.raises(KeyError, match="v\\(b\\)"):
        read_raw(path)["v(b)"]
