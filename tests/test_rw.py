import numpy as np
import pytest

from conftest import CASES
from meas import rw
from test_wavefile import write_waves

VDD = 1.8
PERIOD = 8e-9
START = 2e-9
WORD = 0x5A5A
ACCESS = 2.5e-9
SPLIT = 0.2
SENSE_SPLIT = 0.15


def ic_lines(memory, q_start):
    lines = []
    for word in range(16):
        half, row = ("up", word - 8) if word >= 8 else ("lo", word)
        for column in range(16):
            bit = (memory[word] >> column) & 1
            node = f"xm.xarr.x{half}.xr{row}.xc{column}"
            lines.append(f".ic v({node}.q)={{{bit}*vdd}} v({node}.qb)={{{1 - bit}*vdd}}")
    for column in range(16):
        bit = (q_start >> column) & 1
        lines.append(f".ic v(q{column})={{{bit}*vdd}} v(xm.xol{column}.mb)={{{1 - bit}*vdd}}")
    return "\n".join(lines) + "\n"


def synthesize(cycles, memory, q_start, dip=-0.2, access=ACCESS, skip_toggle=None, write_glitch=False,
               regenerate=False, dips=None, kick=None, stuck_we=False):
    """Waves of an ideal macro running cycles: ("w", address, data), ("r", address) or ("i",)."""
    time = np.arange(0, START + len(cycles) * PERIOD + 0.5e-9, 5e-12)
    clock_phase = ((time - START) % PERIOD) < PERIOD / 2
    waves = {"clk": VDD * ((time >= START) & clock_phase)}
    pins = {name: np.zeros_like(time) for name in ["cen", "wen"] + [f"a{k}" for k in range(4)] + [f"d{k}" for k in range(16)]}
    outputs = {f"q{k}": np.full_like(time, VDD * ((q_start >> k) & 1)) for k in range(16)}
    lines = {f"xm.{kind}{half}{k}": np.full_like(time, VDD) for kind in ("bl", "blb") for half in "ul" for k in range(16)}
    sense = {f"xm.{kind}{k}": np.full_like(time, VDD) for kind in ("sa", "sab") for k in range(16)}
    sae = np.zeros_like(time)
    we = np.zeros_like(time)
    memory = dict(memory)
    for index, cycle in enumerate(cycles):
        begin = START + index * PERIOD
        setup = time >= begin - PERIOD / 2
        levels = {"cen": cycle[0] == "i", "wen": cycle[0] != "w"}
        address = cycle[1] if len(cycle) > 1 else 0
        data = cycle[2] if cycle[0] == "w" else 0
        for k in range(4):
            levels[f"a{k}"] = (address >> k) & 1
        for k in range(16):
            levels[f"d{k}"] = (data >> k) & 1
        for name, level in levels.items():
            pins[name][setup] = VDD * level
        half = "u" if address >= 8 else "l"
        if cycle[0] == "w":
            memory[address] = data
            we[(time > begin + 0.8e-9) & (time < begin + (PERIOD + 1e-9 if stuck_we else 3.5e-9))] = VDD
            dipping = (time > begin + 1.5e-9) & (time < begin + 2e-9)
            kicked = (time > begin + 3.7e-9) & (time < begin + 3.8e-9)
            for k in range(16):
                line = f"xm.bl{half}{k}" if not (data >> k) & 1 else f"xm.blb{half}{k}"
                lines[line][time > begin + 1e-9] = 0.0
                lines[line][dipping] = dips.get(index, dip) if dips else dip
                if kick is not None:
                    lines[line][kicked] = kick
                lines[line][time > begin + 4e-9] = VDD
            if write_glitch:
                outputs["q3"][(time > begin + 2e-9) & (time < begin + 2.2e-9)] = VDD - outputs["q3"][0]
        elif cycle[0] == "r":
            value = memory[address]
            sae[(time > begin + 1e-9) & (time < begin + 2.5e-9)] = VDD
            if regenerate:
                rising = (time > begin + 1e-9) & (time < begin + 1.5e-9)
                sae[rising] = VDD * (time[rising] - begin - 1e-9) / 0.5e-9
            for k in range(16):
                low = f"xm.blb{half}{k}" if (value >> k) & 1 else f"xm.bl{half}{k}"
                lines[low][(time > begin + 0.5e-9) & (time < begin + 3e-9)] = VDD - SPLIT
                node = f"xm.sab{k}" if (value >> k) & 1 else f"xm.sa{k}"
                sense[node][(time > begin + 0.5e-9) & (time < begin + 3e-9)] = VDD - SENSE_SPLIT
                if regenerate:
                    sense[node][(time > begin + 1.1e-9) & (time < begin + 3e-9)] = 0.0
                if (index, k) == skip_toggle:
                    continue
                outputs[f"q{k}"][time > begin + access] = VDD * ((value >> k) & 1)
    waves.update(pins)
    waves.update(outputs)
    waves["xm.sae"] = sae
    waves["xm.we"] = we
    waves.update(lines)
    waves.update(sense)
    return time, waves


MEMORY = {word: (0x1111 * word) & 0xFFFF for word in range(16)}
MEMORY[0] = ~WORD & 0xFFFF
MEMORY[15] = ~WORD & 0xFFFF
SEQUENCE = [("w", 0, WORD), ("r", 15), ("r", 0), ("i",)]


def test_clean_run():
    time, waves = synthesize(SEQUENCE, MEMORY, WORD)
    figures, errors = rw.check(time, waves, dict(MEMORY))
    assert errors == 0
    assert figures["t_access_ns"] == pytest.approx([2.5, 2.5], abs=0.01)
    assert figures["split_mv"] == pytest.approx([150, 150], abs=1)
    assert len(figures["boost_mv"]) == 16
    assert min(figures["boost_mv"]) == pytest.approx(-200, abs=1)


def test_split_is_signed_by_the_data():
    time, waves = synthesize(SEQUENCE, MEMORY, WORD)
    # Swap the sense nodes of bit 2, as if the latch saw the wrong side.
    waves["xm.sa2"], waves["xm.sab2"] = waves["xm.sab2"], waves["xm.sa2"]
    figures, _ = rw.check(time, waves, dict(MEMORY))
    assert figures["split_mv"] == pytest.approx([-150, -150], abs=1)


def test_split_is_taken_as_sae_starts():
    # SAE ramps over 0.5 ns and the latch then pulls the low sense node to ground; the figure
    # must be the split before that.
    time, waves = synthesize(SEQUENCE, MEMORY, WORD, regenerate=True)
    figures, _ = rw.check(time, waves, dict(MEMORY))
    assert figures["split_mv"] == pytest.approx([150, 150], abs=1)


def test_boost_depth_and_sign():
    time, waves = synthesize(SEQUENCE, MEMORY, WORD, dip=-0.1)
    figures, _ = rw.check(time, waves, dict(MEMORY))
    assert max(figures["boost_mv"]) == pytest.approx(-100, abs=1)


def test_repeat_boost_is_the_write_after_a_write():
    # The second write of the pair is shallower, and only it counts as a repeat.
    sequence = [("w", 0, WORD), ("w", 15, ~WORD & 0xFFFF), ("r", 0), ("w", 0, ~WORD & 0xFFFF), ("i",)]
    time, waves = synthesize(sequence, MEMORY, WORD, dips={0: -0.2, 1: -0.05, 3: -0.15})
    figures, errors = rw.check(time, waves, dict(MEMORY))
    assert errors == 0
    assert len(figures["boost_repeat_mv"]) == 16
    assert figures["boost_repeat_mv"] == pytest.approx([-50] * 16, abs=1)
    assert sorted(set(round(v) for v in figures["boost_mv"])) == [-200, -150, -50]


def test_repeat_boost_in_the_other_order():
    sequence = [("w", 0, WORD), ("w", 15, ~WORD & 0xFFFF), ("i",)]
    time, waves = synthesize(sequence, MEMORY, WORD, dips={0: -0.05, 1: -0.2})
    figures, _ = rw.check(time, waves, dict(MEMORY))
    assert figures["boost_repeat_mv"] == pytest.approx([-200] * 16, abs=1)


def test_bitline_after_we_falls():
    time, waves = synthesize(SEQUENCE, MEMORY, WORD)
    figures, _ = rw.check(time, waves, dict(MEMORY))
    # the boost itself lies before WE's fall, so the clamped line reads ground
    assert figures["after_we_mv"] == pytest.approx([0] * 16, abs=1)
    time, waves = synthesize(SEQUENCE, MEMORY, WORD, kick=-0.08)
    figures, _ = rw.check(time, waves, dict(MEMORY))
    assert figures["after_we_mv"] == pytest.approx([-80] * 16, abs=1)
    assert min(figures["boost_mv"]) == pytest.approx(-200, abs=1)


def test_write_that_never_ends_is_an_error():
    time, waves = synthesize(SEQUENCE, MEMORY, WORD, stuck_we=True)
    figures, errors = rw.check(time, waves, dict(MEMORY))
    assert errors == 1
    assert figures["after_we_mv"] == []


def test_missing_toggle_is_an_error_and_fails_access():
    time, waves = synthesize(SEQUENCE, MEMORY, WORD, skip_toggle=(2, 5))
    figures, errors = rw.check(time, waves, dict(MEMORY))
    assert errors >= 1
    assert max(figures["t_access_ns"]) > 4.0


def test_output_change_in_a_write_is_an_error():
    time, waves = synthesize(SEQUENCE, MEMORY, WORD, write_glitch=True)
    _, errors = rw.check(time, waves, dict(MEMORY))
    assert errors == 1


def test_wrong_reference_is_caught():
    time, waves = synthesize(SEQUENCE, MEMORY, WORD)
    wrong = dict(MEMORY)
    wrong[15] ^= 0x0001
    _, errors = rw.check(time, waves, wrong)
    assert errors >= 1


def test_initial_state_from_deck():
    assert rw.initial_state(ic_lines(MEMORY, 0x1234)) == MEMORY


def test_deck_without_every_cell_fails():
    text = "\n".join(ic_lines(MEMORY, 0).splitlines()[1:])
    with pytest.raises(rw.WaveError):
        rw.initial_state(text)


def run_main(tmp_path, monkeypatch, capsys, wave_text):
    (tmp_path / "run.sp").write_text(ic_lines(MEMORY, WORD))
    (tmp_path / "rw.txt").write_text(wave_text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = rw.main()
    return status, capsys.readouterr().out


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    time, waves = synthesize(SEQUENCE, MEMORY, WORD)
    write_waves(tmp_path / "w.txt", time, waves)
    status, out = run_main(tmp_path, monkeypatch, capsys, (tmp_path / "w.txt").read_text())
    assert status == 0
    assert "errors = 0" in out
    assert out.count("t_access_ns = ") == 2


@pytest.mark.parametrize("name", ["wave_truncated.txt", "wave_garbled.txt"])
def test_main_fails_on_damaged_file(tmp_path, monkeypatch, capsys, name):
    status, _ = run_main(tmp_path, monkeypatch, capsys, (CASES / name).read_text())
    assert status == 1
