import pytest

from aitlo8.waveform import WaveformError, read_wrdata


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_reads_columns_by_name(tmp_path):
    path = write(tmp_path, " 0 1.0 0 -2.0\n 1e-9 1.5 1e-9 -2.5\n")
    time, columns = read_wrdata(path, ["a", "b"])
    assert list(time) == [0, 1e-9]
    assert list(columns["a"]) == [1.0, 1.5]
    assert list(columns["b"]) == [-2.0, -2.5]


@pytest.mark.parametrize("text", [
    " 0 1.0 0\n 1e-9 1.5 1e-9\n",
    " 0 1.0 0 nan\n 1e-9 1.5 1e-9 2\n",
    " 0 1.0 0 x\n 1e-9 1.5 1e-9 2\n",
    " 0 1.0 0 2\n",
    " 0 1.0 0 2\n 0 1.5 0 2\n",
    " 0 1.0 0 2\n 1e-9 1.5 2e-9 2\n",
])
def test_garbled_files_fail(tmp_path, text):
    with pytest.raises(WaveformError):
        read_wrdata(write(tmp_path, text), ["a", "b"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt", ["a"])
