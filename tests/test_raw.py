import numpy as np
import pytest
from conftest import write_raw

from merrin import raw


@pytest.mark.parametrize("binary", [True, False])
def test_reads_back_vectors(tmp_path, binary):
    time = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "v(out)": 2 * time, "i(vx)": -time}, binary)
    waves = raw.read(tmp_path / "a.raw")
    assert sorted(waves) == ["i(vx)", "time", "v(out)"]
    assert np.allclose(waves["v(out)"], 2 * time)
    assert np.allclose(waves["i(vx)"], -time)


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "none.raw")


def test_cut_short_file_fails(tmp_path):
    time = np.linspace(0, 1, 5)
    write_raw(tmp_path / "a.raw", {"time": time, "v(a)": time}, points=9)
    with pytest.raises(raw.RawError, match="holds"):
        raw.read(tmp_path / "a.raw")


def test_text_that_is_no_raw_file_fails(tmp_path):
    (tmp_path / "a.raw").write_text("Title: x\nsomething else\n")
    with pytest.raises(raw.RawError, match="not an ngspice raw file"):
        raw.read(tmp_path / "a.raw")


def test_complex_data_fails(tmp_path):
    write_raw(tmp_path / "a.raw", {"frequency": [1, 2], "v(a)": [1, 2]})
    text = (tmp_path / "a.raw").read_bytes().replace(b"Flags: real", b"Flags: complex")
    (tmp_path / "a.raw").write_bytes(text)
    with pytest.raises(raw.RawError, match="complex"):
        raw.read(tmp_path / "a.raw")
