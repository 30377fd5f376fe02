import numpy as np
import pytest

from meas import setup_hold
from meas.wavefile import WaveError

VDD = 1.6
EDGE = 3.0e-9
OUTPUTS = [name for names in setup_hold.GROUPS.values() for name in names]


def ramp(time, start, low, high, width=50e-12):
    return low + (high - low) * np.clip((time - start) / width, 0.0, 1.0)


def write_run(folder, rise, offset_ps, setup_ps, hold_ps, slow=()):
    """A flop that captures data arriving setup_ps before the clock, keeps it from hold_ps after,
    and between the two is pushed out and glitches. Outputs named in slow capture 30 % later."""
    time = np.linspace(0, 5e-9, 1001)
    clock = ramp(time, 0.5e-9, 0, VDD) - ramp(time, 1.5e-9, 0, VDD) + ramp(time, EDGE - 25e-12, 0, VDD)
    old, new = (0.0, VDD) if rise else (VDD, 0.0)
    data = ramp(time, EDGE + offset_ps * 1e-12 - 25e-12, old, new)
    columns = {"clk": clock, "a0": data}
    for name in OUTPUTS:
        delay = 100e-12 * (1.3 if name in slow else 1.0)
        if offset_ps <= -setup_ps:
            wave = ramp(time, EDGE + delay - 25e-12, old, new)
        elif offset_ps >= hold_ps:
            wave = np.full_like(time, old)
        else:
            wave = ramp(time, EDGE + 2 * delay, old, new)
        columns[name] = wave
    header = "time " + " ".join(f"v({name})" for name in columns)
    rows = np.column_stack([time] + list(columns.values()))
    np.savetxt(folder / f"sh_{rise}_{offset_ps}p.txt", rows, header=header, comments="")


def sweep(folder, setup_ps, hold_ps, slow=()):
    for rise in (0, 1):
        for offset in range(-300, 301, 20):
            write_run(folder, rise, offset, setup_ps, hold_ps, slow)


def test_known_setup_and_hold(tmp_path):
    sweep(tmp_path, setup_ps=60, hold_ps=100)
    figures = setup_hold.analyse(tmp_path)
    for group in setup_hold.GROUPS:
        assert figures[f"setup_{group}_ps"] == pytest.approx(60, abs=2)
        assert figures[f"hold_{group}_ps"] == pytest.approx(100, abs=2)


def test_negative_setup(tmp_path):
    # data may arrive after the clock pin and still be captured
    sweep(tmp_path, setup_ps=-40, hold_ps=180)
    figures = setup_hold.analyse(tmp_path)
    assert figures["setup_d_ps"] == pytest.approx(-40, abs=2)
    assert figures["hold_d_ps"] == pytest.approx(180, abs=2)


def test_pushed_out_output_is_a_setup_failure(tmp_path):
    for rise in (0, 1):
        for offset in range(-300, 301, 20):
            write_run(tmp_path, rise, offset, 60, 100, slow=("wd7",) if offset > -200 else ())
    figures = setup_hold.analyse(tmp_path)
    assert figures["setup_d_ps"] == pytest.approx(200, abs=2)
    assert figures["setup_a_ps"] == pytest.approx(60, abs=2)


def test_unbracketed_sweep_fails(tmp_path):
    sweep(tmp_path, setup_ps=-400, hold_ps=100)
    with pytest.raises(WaveError):
        setup_hold.analyse(tmp_path)


def test_missing_polarity_fails(tmp_path):
    for offset in range(-300, 301, 20):
        write_run(tmp_path, 1, offset, 60, 100)
    with pytest.raises(WaveError):
        setup_hold.analyse(tmp_path)


def test_truncated_run_fails(tmp_path):
    sweep(tmp_path, setup_ps=60, hold_ps=100)
    path = tmp_path / "sh_1_0p.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 3)[0]]) + "\n")
    with pytest.raises(WaveError):
        setup_hold.analyse(tmp_path)


def write_post(out, name, text):
    folder = out / "spec" / "setuphold" / name
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_record_lists_every_run(tmp_path):
    figures = "".join(f"{kind}_{group}_ps = {value}\n" for group, value in (("a", 30), ("d", 40), ("wen", 50), ("cen", 60))
                      for kind in ("setup", "hold"))
    write_post(tmp_path, "tt_vdd_1.62", figures)
    write_post(tmp_path, "ss_cold_vdd_1.4", figures.replace("60", "90"))
    out = tmp_path / "record.md"
    setup_hold.record(tmp_path, out)
    text = out.read_text()
    assert "| tt | 1.62 | 30 | 30 | 40 | 40 | 50 | 50 | 60 | 60 |" in text
    assert "| ss_cold | 1.4 | 30 | 30 | 40 | 40 | 50 | 50 | 90 | 90 |" in text


def test_record_of_a_garbled_run_fails(tmp_path):
    write_post(tmp_path, "tt_vdd_1.62", "setup_a_ps = 30\n")
    with pytest.raises(WaveError):
        setup_hold.record(tmp_path, tmp_path / "record.md")
