import numpy as np
import pytest
from conftest import CASES

from meas import energy_ledger as ledger
from meas.wavefile import WaveError

VDD = 1.8
NS = 1e-9


def ramp(time, points):
    """A piecewise-linear wave through (ns, V) points."""
    return np.interp(time, [t * NS for t, _ in points], [v for _, v in points])


def write_cycle():
    """A write cycle with known edges: WE rises at 3.0 ns and falls at 7.0 ns, the written bitline is at
    10 % of VDD at 3.3 ns, the wordline rises at 3.5 ns, PLATE falls at 4.0 ns, and the bitline is back at
    90 % at 8.0 ns."""
    time = np.unique(np.concatenate((np.linspace(0, 12 * NS, 1201), np.linspace(2.9 * NS, 8.1 * NS, 333))))
    waves = {
        "xm.we": ramp(time, [(0, 0), (2.95, 0), (3.05, VDD), (6.95, VDD), (7.05, 0), (12, 0)]),
        "xm.wl0": ramp(time, [(0, 0), (3.45, 0), (3.55, VDD), (12, VDD)]),
        "xm.wl1": np.zeros_like(time),
        "xm.bll0": ramp(time, [(0, VDD), (3.1, VDD), (3.3, 0.1 * VDD), (3.4, 0), (7.2, 0), (8.0, 0.9 * VDD),
                               (8.4, VDD), (12, VDD)]),
        "xm.xwa.plate": ramp(time, [(0, VDD), (3.95, VDD), (4.05, 0), (7.5, 0), (7.7, VDD), (12, VDD)]),
        "xm.blbl0": np.full_like(time, VDD),
        # 1 mA per ns since time zero, so each phase's charge is known in closed form
        "i(v.xm.vsup_wa_core)": 1e-3 * time / NS,
        "i(v.xm.vsup_ctrl)": np.full_like(time, 2e-4),
    }
    nets = {"we": "xm.we", "plate": "xm.xwa.plate", "wordlines": ["xm.wl1", "xm.wl0"], "bitlines": ["xm.blbl0", "xm.bll0"]}
    return time, waves, nets


def test_write_phases_take_their_known_edges_and_charges():
    time, waves, nets = write_cycle()
    edges, grounded = ledger.write_edges(time, waves, (2 * NS, 10 * NS), VDD, nets)
    assert np.allclose(np.array(edges) / NS, [2.0, 3.0, 3.5, 4.0, 7.0, 8.0, 10.0], atol=1e-6)
    assert grounded / NS == pytest.approx(3.3, abs=1e-6)

    currents = {"wa_core": "i(v.xm.vsup_wa_core)", "ctrl": "i(v.xm.vsup_ctrl)"}
    energies = ledger.phase_energies(time, waves, currents, edges, VDD)
    for (start, stop), core, ctrl in zip(zip(edges, edges[1:]), energies["wa_core"], energies["ctrl"]):
        assert core == pytest.approx(1e-3 / NS * (stop ** 2 - start ** 2) / 2 * VDD * 1e12, rel=1e-6)
        assert ctrl == pytest.approx(2e-4 * (stop - start) * VDD * 1e12, rel=1e-6)


def test_write_phases_need_every_edge_in_order():
    time, waves, nets = write_cycle()
    waves["xm.we"] = ramp(time, [(0, 0), (3.75, 0), (3.85, VDD), (6.95, VDD), (7.05, 0), (12, 0)])
    with pytest.raises(WaveError):
        ledger.write_edges(time, waves, (2 * NS, 10 * NS), VDD, nets)


def test_read_phases_end_at_the_sense_enable():
    time = np.linspace(25 * NS, 35 * NS, 1001)
    waves = {"xm.wl0": ramp(time, [(25, 0), (27.0, 0), (27.2, VDD), (29, VDD), (29.2, 0), (35, 0)]),
             "xm.sae": ramp(time, [(25, 0), (27.9, 0), (28.1, VDD), (30.9, VDD), (31.1, 0), (35, 0)])}
    edges = ledger.read_edges(time, waves, (26 * NS, 33.7 * NS), VDD, {"wordlines": ["xm.wl0"], "sae": "xm.sae"})
    assert np.allclose(np.array(edges) / NS, [26.0, 27.1, 28.0, 31.0, 33.7], atol=1e-6)


@pytest.mark.parametrize("names", [["a", "b"], ["b", "a"]])
def test_the_written_lines_are_picked_in_either_order(names):
    time = np.linspace(0, 10 * NS, 101)
    waves = {"a": ramp(time, [(0, VDD), (4, 0.2), (6, VDD), (10, VDD)]),
             "b": ramp(time, [(0, VDD), (4, -0.1), (6, VDD), (10, VDD)])}
    assert ledger.extreme(time, waves, names, 0, 10 * NS, largest=False) == "b"
    assert ledger.extreme(time, waves, names, 0, 10 * NS, largest=True) in names
    waves["a"] = waves["a"] + 0.05
    assert ledger.extreme(time, waves, names, 0, 10 * NS, largest=True) == "a"


@pytest.mark.parametrize("first_long", [True, False])
def test_the_longest_stay_in_the_band_is_taken_in_either_order(first_long):
    time = np.linspace(0, 10 * NS, 1001)
    long, short = [(2.0, 0), (2.1, 0.9), (2.5, 0.9), (2.6, VDD)], [(6.0, VDD), (6.1, 0.9), (6.3, 0.9), (6.4, 0)]
    if not first_long:
        long = [(t + 4.0, v) for t, v in long]
        short = [(t - 4.0, v) for t, v in short]
        points = [(0, VDD)] + short + long + [(10, VDD)]
    else:
        points = [(0, 0)] + long + short + [(10, 0)]
    enter, leave = ledger.longest_stay(time, ramp(time, points), 0.45, 1.35, 0, 10 * NS)
    assert (leave - enter) / NS == pytest.approx(0.5, abs=1e-6)


def test_patched_top_has_one_source_a_group_and_nothing_else_changed():
    original = (CASES / "ledger_top.sp").read_text()
    text, instances, groups = ledger.patch_top(original)
    lines = text.splitlines()
    sources = [line for line in lines if line.lower().startswith("vsup_")]
    assert sorted(groups) == sorted({instance.group for instance in instances})
    assert len(sources) == len(groups)
    for group in groups:
        assert [line for line in sources if line.split()[0].lower() == f"vsup_{group}"] == [f"Vsup_{group} VDD vdd_{group} 0"]

    placed = {instance.name: instance.group for instance in instances}
    assert placed["xwlrw"] == "replica_wordline" and placed["xwl0"] == "wordline"
    assert placed["xprw"] == "prech_replica" and placed["xmirw"] == "prech_replica" and placed["xpu0"] == "prech_data"

    # every other line is there unchanged, and a changed line differs only in its VDD nets
    kept = [line for line in lines if not line.lower().startswith("vsup_") and "0 V source" not in line]
    joined = original.replace("\n+", "")
    old = joined.splitlines()
    assert len(kept) == len(old)
    for before, after in zip(old, kept):
        if before == after:
            continue
        group = placed[before.split()[0].lower()]
        assert after.split() == [f"vdd_{group}" if word == "VDD" else word for word in before.split()]
    assert "vdd" not in [word.lower() for line in kept if line.startswith("X") for word in line.split()]


def test_patched_deck_takes_the_copy_and_writes_its_waves():
    deck = """* energy
.include macro/sram16x16.sp
.tran 10p 33.7n 0 100p uic
.save v(vdd) i(vdd)
.control
run
meas tran charge_write integ i(vdd) from=2n to=10n
.endc
"""
    text = ledger.patch_deck(deck, ".include macro/sram16x16.sp", "/run/sram16x16.sp", ["v(vdd)", "i(v.xm.vsup_ctrl)"],
                             [["v(xm.we)", "v(xm.xwa.plate)"]])
    lines = text.splitlines()
    assert lines[0] == "* energy" and lines[1].startswith(".option abstol=")
    assert ".include /run/sram16x16.sp" in lines and ".include macro/sram16x16.sp" not in lines
    assert ".save v(vdd) i(v.xm.vsup_ctrl) v(xm.we) v(xm.xwa.plate)" in lines
    assert lines.index(f"wrdata {ledger.CORE_WAVES.format(0)} v(xm.we) v(xm.xwa.plate)") < lines.index(".endc")
    assert lines.index("meas tran charge_write integ i(vdd) from=2n to=10n") < lines.index("set wr_singlescale")


def test_a_block_no_group_takes_fails():
    original = (CASES / "ledger_top.sp").read_text()
    with pytest.raises(ledger.LedgerError):
        ledger.patch_top(original.replace(".ends sram16x16", "XNEW A B VDD VSS mystery\n.ends sram16x16"))
    with pytest.raises(ledger.LedgerError):
        ledger.patch_top(original.replace(".ends sram16x16", "CDEC WL0 VDD 2f\n.ends sram16x16"))


@pytest.mark.parametrize("name", ["ledger_supply_truncated.txt", "ledger_supply_garbled.txt"])
def test_a_broken_wave_file_fails(tmp_path, name):
    (tmp_path / ledger.SUPPLY_WAVES).write_text((CASES / name).read_text())
    with pytest.raises(WaveError):
        ledger.read_run(tmp_path, {ledger.SUPPLY_WAVES: ["v(vdd)", "i(vdd)", "v(xm.we)"]}, "xm.xwa.")


def test_a_missing_wave_fails(tmp_path):
    (tmp_path / ledger.SUPPLY_WAVES).write_text((CASES / "ledger_supply_ok.txt").read_text())
    time, waves = ledger.read_run(tmp_path, {ledger.SUPPLY_WAVES: ["v(vdd)", "i(vdd)", "v(xm.we)"]}, "xm.xwa.")
    assert len(time) == 3 and waves["xm.we"][-1] == pytest.approx(1.8)
    with pytest.raises(WaveError):
        ledger.read_run(tmp_path, {ledger.SUPPLY_WAVES: ["v(vdd)", "v(xm.wdone)"]}, "xm.xwa.")


def test_core_names_read_the_same_from_either_netlist():
    assert ledger.canonical("xm.xwa.xslice3.gsu", "xm.xwa.") == "xm.xwa.xslice3_gsu"
    assert ledger.canonical("xm.xwa.xslice3_gsu", "xm.xwa.") == "xm.xwa.xslice3_gsu"
    assert ledger.canonical("xm.bll3", "xm.xwa.") == "xm.bll3"


def test_an_inverter_loads_its_input_with_gates_and_its_output_with_junctions():
    circuits = ledger.subcircuits([""".subckt inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CW Y VSS 2f
.ends inv
"""])
    devices, _ = ledger.flatten(circuits, "inv")
    caps = ledger.capacitances(devices, VDD)
    assert caps["a"]["junction"] == 0 and 1.5e-15 < caps["a"]["gate"] < 2.5e-15
    assert caps["y"]["gate"] == 0 and caps["y"]["wiring"] == pytest.approx(2e-15) and caps["y"]["junction"] > 0
