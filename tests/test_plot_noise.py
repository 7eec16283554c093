"""Tests of the phase noise plot's reader"""

import numpy as np
import pytest

from lyncet import plot_noise

TABLE = """# phase noise at 800.0 MHz by source, closed loop, an estimate
frequency_hz,ring core,Rp
10000,-110.0,-130.5
100000,-100.0,-120.5
"""


def test_read_phase_noise_of_a_known_table(tmp_path):
    path = tmp_path / "phase_noise.csv"
    path.write_text(TABLE)
    frequency, sources, comment = plot_noise.read_phase_noise(path)
    assert list(frequency) == [1e4, 1e5]
    assert np.allclose(sources["Rp"], [-130.5, -120.5])
    assert list(sources) == ["ring core", "Rp"]
    assert "800.0 MHz" in comment


def test_read_phase_noise_rejects_garbled_tables(tmp_path):
    path = tmp_path / "phase_noise.csv"
    path.write_text(TABLE.replace("-120.5", "loud"))
    with pytest.raises(ValueError):
        plot_noise.read_phase_noise(path)
    path.write_text(TABLE.replace("frequency_hz", "offset"))
    with pytest.raises(ValueError):
        plot_noise.read_phase_noise(path)
    path.write_text(TABLE.replace(",-130.5", ""))
    with pytest.raises(ValueError):
        plot_noise.read_phase_noise(path)
