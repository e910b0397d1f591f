# ------------------------------------------------------------------
# tests/test_waveform.py  Bench waveforms and transient step counts
# ------------------------------------------------------------------
import subprocess

import pytest

from apposedpairs.checks import waveform
from apposedpairs.checks.waveform import WaveformError

NAMES = ("time", "v(out)", "i(vdd)")


def write(tmp_path, text, name="out.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------
# wrdata columns
# ------------------------------------------------------------------

def test_reads_named_columns(tmp_path):
    path = write(tmp_path, " time v(out) i(vdd)\n 0 1.0 -1e-4\n 1e-9 1.1 -2e-4\n")
    columns = waveform.read_columns(path, NAMES)
    assert list(columns) == list(NAMES)
    assert columns["v(out)"].tolist() == [1.0, 1.1]
    assert columns["i(vdd)"].tolist() == [-1e-4, -2e-4]


@pytest.mark.parametrize("text, message", [
    ("", "does not start with the columns"),
    (" time v(out)\n 0 1\n 1e-9 1\n", "does not start with the columns"),
    (" time i(vdd) v(out)\n 0 1 1\n 1e-9 1 1\n", "does not start with the columns"),
    (" time v(out) i(vdd)\n 0 1.0 -1e-4\n", "too few"),
    (" time v(out) i(vdd)\n 0 1.0 -1e-4\n 1e-9 nan -1e-4\n", "is not 3 numbers"),
    (" time v(out) i(vdd)\n 0 1.0 -1e-4\n 1e-9 1.0\n", "is not 3 numbers"),
    (" time v(out) i(vdd)\n 0 1.0 -1e-4\n 1e-9 1.0 x\n", "is not 3 numbers"),
    (" time v(out) i(vdd)\n 0 1.0 -1e-4\n 0 1.0 -1e-4\n", "does not rise"),
    (" time v(out) i(vdd)\n 2e-9 1.0 -1e-4\n 1e-9 1.0 -1e-4\n", "does not rise"),
])
def test_garbled_columns_fail(tmp_path, text, message):
    with pytest.raises(WaveformError, match=message):
        waveform.read_columns(write(tmp_path, text), NAMES)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="does not exist"):
        waveform.read_columns(tmp_path / "absent.txt", NAMES)


def test_error_class_is_the_callers(tmp_path):
    class BenchError(ValueError):
        pass
    with pytest.raises(BenchError, match="step waveform"):
        waveform.read_columns(tmp_path / "absent.txt", NAMES, BenchError, "step waveform")


# ------------------------------------------------------------------
# Step counts
# ------------------------------------------------------------------

LOG = """\
No. of Data Rows : 1128
Transient timepoints = {first}
meas lines
Transient timepoints = {second}
"""


def test_counts_of_each_transient(tmp_path):
    path = write(tmp_path, LOG.format(first=1128, second=1696), "run.log")
    assert waveform.read_timepoints(path, 2, 2000) == [1128, 1696]


@pytest.mark.parametrize("first, second", [(2001, 1500), (1500, 2001)])
def test_one_over_the_cap_fails_in_either_place(tmp_path, first, second):
    path = write(tmp_path, LOG.format(first=first, second=second), "run.log")
    with pytest.raises(WaveformError, match="2001 timepoints, over its cap of 2000"):
        waveform.read_timepoints(path, 2, 2000)


def test_at_the_cap_passes(tmp_path):
    path = write(tmp_path, LOG.format(first=2000, second=2000), "run.log")
    assert waveform.read_timepoints(path, 2, 2000) == [2000, 2000]


@pytest.mark.parametrize("text, message", [
    ("Transient timepoints = 100\n", "of 1 transients, not 2"),
    ("", "of 0 transients, not 2"),
    ("Transient timepoints = 100\nTransient timepoints = 1e3\n", "is not a count"),
    ("Transient timepoints = 100\nTransient timepoints = 200\nTransient timepoints = 300\n",
     "of 3 transients, not 2"),
])
def test_missing_or_garbled_counts_fail(tmp_path, text, message):
    with pytest.raises(WaveformError, match=message):
        waveform.read_timepoints(write(tmp_path, text, "run.log"), 2, 2000)


def test_missing_log_fails(tmp_path):
    with pytest.raises(WaveformError, match="does not exist"):
        waveform.read_timepoints(tmp_path / "run.log", 1, 10)


def test_reads_what_ngspice_prints(tmp_path):
    # a second simulation of the count: ngspice's data rows equal its timepoints
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc\nV1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nR1 a b 1k\nC1 b 0 1p\n"
                    ".control\ntran 0.1n 100n\nrusage tranpoints\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, check=True)
    log = write(tmp_path, result.stdout, "run.log")
    rows = int(result.stdout.split("No. of Data Rows :")[1].split()[0])
    assert waveform.read_timepoints(log, 1, 100000) == [rows]
