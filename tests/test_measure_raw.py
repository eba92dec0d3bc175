"""Tests of the ngspice raw reader."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pavdrive import kit
from pavdrive.measure.raw import RawError, read

CASES = Path(__file__).parent / "cases"
DECK = CASES / "measure_stress_deck.cir"
MODELS = CASES.parent.parent / "build" / "kit" / "models_TT.inc"


def write_raw(path, names, values, binary=True, plotname="Transient Analysis",
              flags="real", points=None):
    """Write a raw file the way ngspice lays it out; points overrides the header count."""
    values = np.asarray(values, dtype=float)
    kinds = ["time"] + ["current" if name.startswith("i(") else "voltage" for name in names[1:]]
    header = (f"Title: measure test\nDate: none\nPlotname: {plotname}\nFlags: {flags}\n"
              f"No. Variables: {len(names)}\n"
              f"No. Points: {values.shape[0] if points is None else points}\nVariables:\n")
    header += "".join(f"\t{index}\t{name}\t{kind}\n"
                      for index, (name, kind) in enumerate(zip(names, kinds)))
    with open(path, "wb") as handle:
        if binary:
            handle.write((header + "Binary:\n").encode())
            values.astype("<f8").tofile(handle)
        else:
            lines = [header + "Values:\n"]
            for index, row in enumerate(values):
                lines.append(f" {index}\t{row[0]:.15e}\n")
                lines += [f"\t{value:.15e}\n" for value in row[1:]]
                lines.append("\n")
            handle.write("".join(lines).encode())
    return path


def run_deck(directory):
    """Run the hierarchy deck in directory and return its binary and ascii raw files."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the raw file check cannot run")
    if not MODELS.is_file():
        pytest.fail(f"{MODELS} is missing, so the raw file check cannot run: run make kit")
    kit.write_spiceinit(directory)
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=directory, capture_output=True,
                            text=True, timeout=120)
    log = result.stdout + result.stderr
    binary = directory / "measure_binary.raw"
    ascii_ = directory / "measure_ascii.raw"
    failed = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode or failed or not binary.exists() or not ascii_.exists():
        pytest.fail(f"ngspice failed on {DECK.name}:\n{log[-2000:]}")
    return binary, ascii_


@pytest.fixture(scope="module")
def deck_raws(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("raw_deck"))


# ngspice files

def test_binary_and_ascii_agree(deck_raws):
    binary, ascii_ = (read(path) for path in deck_raws)
    assert binary.names == ascii_.names
    assert binary.data.shape == ascii_.data.shape
    assert binary.data.shape[0] > 500
    np.testing.assert_allclose(ascii_.data, binary.data, rtol=1e-13, atol=1e-25)


def test_name_forms_and_physics(deck_raws):
    raw = read(deck_raws[0])
    junction = raw.vector("i(v.xfe.vjunc)")
    for form in ("I(V.XFE.VJUNC)", "v.xfe.vjunc#branch", "V.xfe.Vjunc#BRANCH"):
        assert np.array_equal(raw.vector(form), junction)
    assert np.array_equal(raw.vector("v(xtx.mid)"), raw.vector("XTX.MID"))

    # The probe sits in series with 2 kohm from vdd to out, current positive into +
    expected = (raw.vector("vdd") - raw.vector("out")) / 2e3
    assert np.ptp(expected) > 5e-5
    np.testing.assert_allclose(junction, expected, rtol=1e-6, atol=1e-12)
    assert np.max(np.abs(raw.vector("v(xfe.junction)") - raw.vector("v(vdd)"))) < 1e-9


def test_named_read_matches_full_read(deck_raws):
    for path in deck_raws:
        full = read(path)
        part = read(path, names=["out", "i(v.xfe.vjunc)"])
        assert part.names == ["time", "v(out)", "i(v.xfe.vjunc)"]
        assert np.array_equal(part.time, full.time)
        assert np.array_equal(part.vector("out"), full.vector("v(out)"))
        assert np.array_equal(part.vector("v.xfe.vjunc#branch"), full.vector("i(v.xfe.vjunc)"))
        with pytest.raises(RawError):
            part.vector("v(drive)")


# Written files with known values

NAMES = ["time", "v(a)", "v(x1.b)", "i(vsup)"]
VALUES = np.array([[0.0, 0.1, -0.2, 1e-3],
                   [1e-12, 0.3, -0.4, 2e-3],
                   [2e-12, 0.5, -0.6, 3e-3]])


@pytest.mark.parametrize("binary", [True, False])
def test_known_values(tmp_path, binary):
    path = write_raw(tmp_path / "known.raw", NAMES, VALUES, binary=binary)
    raw = read(path, names=["x1.b", "vsup#branch"])
    assert np.array_equal(raw.time, VALUES[:, 0])
    assert np.array_equal(raw.vector("v(x1.b)"), VALUES[:, 2])
    assert np.array_equal(raw.vector("i(vsup)"), VALUES[:, 3])
    assert "v(a)" not in raw
    assert np.array_equal(read(path).vector("a"), VALUES[:, 1])


def test_operating_point_before_transient(tmp_path):
    path = tmp_path / "two.raw"
    write_raw(tmp_path / "op.raw", NAMES, VALUES[:1] * 7, plotname="Operating Point")
    write_raw(tmp_path / "tran.raw", NAMES, VALUES)
    path.write_bytes((tmp_path / "op.raw").read_bytes() + (tmp_path / "tran.raw").read_bytes())
    assert np.array_equal(read(path).data, VALUES)


# Missing, empty and garbled files must raise

def garble(path, old, new):
    data = path.read_bytes()
    assert old in data
    path.write_bytes(data.replace(old, new, 1))


def test_missing_file(tmp_path):
    with pytest.raises(RawError):
        read(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError):
        read(tmp_path / "empty.raw")


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_file(tmp_path, binary):
    path = write_raw(tmp_path / "cut.raw", NAMES, VALUES, binary=binary)
    data = path.read_bytes()
    path.write_bytes(data[:-30])
    with pytest.raises(RawError):
        read(path)


def test_truncated_ngspice_file(tmp_path, deck_raws):
    data = deck_raws[0].read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:len(data) - 8])
    with pytest.raises(RawError):
        read(tmp_path / "cut.raw", names=["out"])


def test_extra_points_declared(tmp_path):
    path = write_raw(tmp_path / "short.raw", NAMES, VALUES, points=4)
    with pytest.raises(RawError):
        read(path)


@pytest.mark.parametrize("old, new", [
    (b"No. Points: 3", b"No. Points: three"),
    (b"No. Variables: 4", b"No. Variables: 5"),
    (b"\t2\tv(x1.b)\tvoltage\n", b""),
    (b"Flags: real", b"Flags: complex"),
    (b"Plotname: Transient Analysis", b"Plotname: AC Analysis"),
    (b"Binary:", b"Binary"),
    (b"Variables:\n\t0\ttime", b"Variables:\n\t0\tfrequency"),
])
def test_garbled_header(tmp_path, old, new):
    path = write_raw(tmp_path / "garbled.raw", NAMES, VALUES)
    garble(path, old, new)
    with pytest.raises(RawError):
        read(path)


def test_garbled_ascii_value(tmp_path):
    path = write_raw(tmp_path / "garbled.raw", NAMES, VALUES, binary=False)
    garble(path, b"3.000000000000000e-01", b"3.0000000000000x0e-01")
    with pytest.raises(RawError):
        read(path)


def test_time_running_backwards(tmp_path):
    values = VALUES.copy()
    values[2, 0] = 0.5e-12
    path = write_raw(tmp_path / "backwards.raw", NAMES, values)
    with pytest.raises(RawError):
        read(path)


def test_missing_vector(tmp_path):
    path = write_raw(tmp_path / "known.raw", NAMES, VALUES)
    with pytest.raises(RawError):
        read(path, names=["v(a)", "v(x1.c)"])
    with pytest.raises(RawError):
        read(path).vector("i(x1.b)")
