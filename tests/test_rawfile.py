import math
import shutil
import subprocess

import numpy as np
import pytest

import rawfile


def header(names, points, flags="real"):
    lines = ["Title: case", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return ("\n".join(lines) + "\nBinary:\n").encode()


def test_reads_a_written_table(tmp_path):
    table = np.array([[0.0, 1.0], [1e-6, 2.5], [2e-6, -3.0]])
    path = tmp_path / "case.raw"
    path.write_bytes(header(["time", "V(Out)"], 3) + table.astype("<f8").tobytes())
    wave = rawfile.last(path)
    assert list(wave) == ["time", "v(out)"]
    assert wave["v(out)"] == pytest.approx([1.0, 2.5, -3.0])


def test_cut_short_file_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(header(["time", "v(out)"], 3) + np.zeros(5).tobytes())
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_garbled_or_empty_file_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(b"Title: nothing\nNo. Variables: x\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)
    path.write_bytes(b"")
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)
    path.write_bytes(header(["time", "v(out)"], 1, "complex") + np.zeros(4).tobytes())
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_rc_charge_from_ngspice(tmp_path):
    (tmp_path / "rc.sp").write_text("\n".join([
        "* rc charge", "v1 in 0 pwl(0 0 1n 1)", "r1 in out 1k", "c1 out 0 1n",
        ".control", "set filetype=binary", "tran 10n 5u 0 10n", "write rc.raw v(out)", "quit", ".endc", ".end", ""]))
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True)
    wave = rawfile.last(tmp_path / "rc.raw")
    at_tau = np.interp(1e-6 + 1e-9, wave["time"], wave["v(out)"])
    assert at_tau == pytest.approx(1 - math.exp(-1), abs=0.01)
