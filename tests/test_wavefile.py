import numpy as np
import pytest

from conftest import CASES
from meas.wavefile import WaveError, crossings, read


def write_waves(path, time, waves):
    names = " ".join(f"v({name})" for name in waves)
    rows = np.column_stack([time] + list(waves.values()))
    np.savetxt(path, rows, header=f"time {names}", comments=" ")


def test_reads_names_and_values(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_waves(tmp_path / "w.txt", time, {"clk": time * 1e9, "xm.sae": 2 * time * 1e9})
    read_time, waves = read(tmp_path / "w.txt", need=["clk", "xm.sae"])
    assert np.allclose(read_time, time)
    assert np.allclose(waves["xm.sae"], 2 * time * 1e9)


@pytest.mark.parametrize("name", ["wave_truncated.txt", "wave_garbled.txt"])
def test_damaged_files_fail(name):
    with pytest.raises(WaveError):
        read(CASES / name)


def test_missing_vector_fails(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write_waves(tmp_path / "w.txt", time, {"clk": time})
    with pytest.raises(WaveError):
        read(tmp_path / "w.txt", need=["q0"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError):
        read(tmp_path / "none.txt")


def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert np.allclose(crossings(time, wave, 1.0, 1), [0.5])
    assert np.allclose(crossings(time, wave, 1.0, -1), [2.5])
