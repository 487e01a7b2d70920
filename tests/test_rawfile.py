# Raw file reader tests

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from caytapdll import edges, rawfile

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def ngspice_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_pulse")
    shutil.copy(CASES / "rc_pulse.sp", folder)
    result = subprocess.run(["ngspice", "-b", "rc_pulse.sp"], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.mark.parametrize("name", ["rc_pulse.raw", "rc_pulse_ascii.raw"])
def test_ngspice_transient(ngspice_files, name):
    waves = rawfile.read(ngspice_files / name)
    assert waves.plot_name == "Transient Analysis"
    assert waves.time[0] == 0
    assert waves.time[-1] == pytest.approx(20e-9)
    assert sorted(waves.vectors) == ["in", "out"]

    # input is high from 1.1 to 5.1 ns
    assert np.interp(3e-9, waves.time, waves["v(in)"]) == pytest.approx(1.0)
    assert np.interp(8e-9, waves.time, waves["IN"]) == pytest.approx(0.0, abs=1e-9)

    # output crosses half way one time constant times ln 2 after the input ramp
    rising = edges.crossings(waves.time, waves["out"], 0.5, "rise")
    assert rising[0] == pytest.approx(1.05e-9 + 1e-9 * np.log(2), abs=0.02e-9)


def test_binary_and_ascii_agree(ngspice_files):
    binary = rawfile.read(ngspice_files / "rc_pulse.raw")
    ascii = rawfile.read(ngspice_files / "rc_pulse_ascii.raw")
    assert np.allclose(binary.time, ascii.time, rtol=1e-12, atol=0)
    assert np.allclose(binary["out"], ascii["out"], rtol=1e-12, atol=1e-15)


@pytest.mark.parametrize("name", ["rc_ac.raw", "rc_ac_ascii.raw"])
def test_complex_file_fails(ngspice_files, name):
    with pytest.raises(rawfile.RawFileError, match="AC Analysis with complex data"):
        rawfile.read(ngspice_files / name)


def test_transient_after_an_ac_plot_is_found(ngspice_files, tmp_path):
    path = tmp_path / "both.raw"
    path.write_bytes((ngspice_files / "rc_ac.raw").read_bytes()
                     + (ngspice_files / "rc_pulse.raw").read_bytes())
    waves = rawfile.read(path)
    assert np.array_equal(waves["out"], rawfile.read(ngspice_files / "rc_pulse.raw")["out"])


def test_two_transient_plots_fail(ngspice_files, tmp_path):
    path = tmp_path / "twice.raw"
    path.write_bytes((ngspice_files / "rc_pulse.raw").read_bytes() * 2)
    with pytest.raises(rawfile.RawFileError, match="2 transient plots"):
        rawfile.read(path)


@pytest.mark.parametrize("binary", [True, False])
def test_written_file_reads_back(tmp_path, binary):
    time = np.linspace(0, 1e-9, 21)
    path = tmp_path / "written.raw"
    rawfile.write(path, time, {"Ref": np.sin(time * 1e10), "tap_p3": -time}, binary=binary)
    waves = rawfile.read(path)
    assert np.array_equal(waves.time, time)
    assert np.allclose(waves["ref"], np.sin(time * 1e10), rtol=1e-14, atol=1e-15)
    assert np.allclose(waves["V(tap_p3)"], -time, rtol=1e-14, atol=0)
    assert "tap_p3" in waves and "tap_p4" not in waves


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="not found"):
        rawfile.read(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(rawfile.RawFileError, match="empty"):
        rawfile.read(path)


@pytest.mark.parametrize("name", ["rc_pulse.raw", "rc_pulse_ascii.raw"])
def test_cut_off_file_fails(ngspice_files, tmp_path, name):
    data = (ngspice_files / name).read_bytes()
    path = tmp_path / name
    path.write_bytes(data[:len(data) * 2 // 3])
    with pytest.raises(rawfile.RawFileError, match="cut off"):
        rawfile.read(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"this is no raw file\nBinary:\n")
    with pytest.raises(rawfile.RawFileError, match="Title"):
        rawfile.read(path)


def test_wrong_point_count_fails(ngspice_files, tmp_path):
    text = (ngspice_files / "rc_pulse_ascii.raw").read_text()
    path = tmp_path / "miscounted.raw"
    path.write_text(text.replace("No. Points:", "No. Points: x", 1))
    with pytest.raises(rawfile.RawFileError, match="count"):
        rawfile.read(path)


def test_missing_vector_fails(ngspice_files):
    waves = rawfile.read(ngspice_files / "rc_pulse.raw")
    with pytest.raises(rawfile.RawFileError, match="tap_p0"):
        waves["tap_p0"]
    with pytest.raises(rawfile.RawFileError, match="vsup, locked"):
        waves.require("in", "vsup", "locked")
