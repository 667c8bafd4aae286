"""Tests of the bias loop bench's cut, readers and loop gain."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import bias_loop  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def injections(output, load, forward):
    """Probe readings of a one-way loop: return-side admittance, gate admittance, forward gm."""
    gate_voltage = 1 / (1 - (forward - load) / output)
    return_voltage = gate_voltage - 1
    common = 1 / (output + load - forward)
    return return_voltage, gate_voltage, (output - forward) * common, load * common


def write_rows(path, rows):
    lines = []
    for frequency, values in rows:
        fields = []
        for value in values:
            fields += [frequency, value.real, frequency, value.imag]
        lines.append(" ".join(f"{field:.10e}" for field in fields))
    path.write_text("\n".join(lines) + "\n")


def test_one_way_loop_gives_its_gain():
    print("loop gain of a known one-way loop")
    gain = bias_loop.loop_gain(*injections(2 + 1j, 0.5j, 1.2))
    assert gain == pytest.approx(1.2 / (2 + 1.5j), rel=1e-9)


def test_sign_and_scale_follow_the_forward_gain():
    print("positive and negative feedback, and twice the gain")
    assert bias_loop.loop_gain(*injections(2, 0, 1)) == pytest.approx(0.5)
    assert bias_loop.loop_gain(*injections(2, 0, -1)) == pytest.approx(-0.5)
    assert bias_loop.loop_gain(*injections(4, 0, 1)) == pytest.approx(0.25)
    assert bias_loop.loop_gain(*injections(4, 0, 2)) == pytest.approx(0.5)


def test_peak_is_found_in_either_order(tmp_path):
    print("peak of a sweep, rising and falling")
    low, high = injections(2, 0, 0.8), injections(2, 0, 1.4)
    settle = injections(2, 0, 0.1)
    for order in ((low, high), (high, low)):
        path = tmp_path / "loop_gain.dat"
        write_rows(path, [(1.0, list(order[0])), (10.0, list(order[1])), (100.0, list(settle))])
        result = bias_loop.figures(bias_loop.read_wrdata(path, 4))
        assert result["loop_gain_peak"] == pytest.approx(0.7)
        assert result["loop_gain_peak_hz"] == (10.0 if order[1] is high else 1.0)
        assert result["loop_gain_dc"] == pytest.approx(0.4 if order[0] is low else 0.7)


def test_peak_at_the_top_of_the_sweep_fails(tmp_path):
    print("a loop gain still rising at the top")
    path = tmp_path / "loop_gain.dat"
    write_rows(path, [(1.0, list(injections(2, 0, 0.4))), (10.0, list(injections(2, 0, 1.0)))])
    with pytest.raises(bias_loop.LoopError):
        bias_loop.figures(bias_loop.read_wrdata(path, 4))


def test_garbled_or_missing_sweep_fails(tmp_path):
    print("garbled and missing sweeps")
    with pytest.raises(bias_loop.LoopError):
        bias_loop.read_wrdata(CASES / "loop_gain_garbled.dat", 4)
    with pytest.raises(OSError):
        bias_loop.read_wrdata(tmp_path / "absent.dat", 4)


def test_raw_point_gives_the_last_node_voltages():
    print("node voltages from a raw file")
    values = bias_loop.read_raw_point((CASES / "loop_settled_good.txt").read_text())
    assert values["v(i_thr)"] == pytest.approx(0.3)
    lines = bias_loop.nodesets(values)
    assert lines == [".nodeset v(i_thr)=0.3"]


def test_truncated_raw_fails():
    print("a truncated raw file")
    with pytest.raises(bias_loop.LoopError):
        bias_loop.read_raw_point((CASES / "loop_settled_truncated.txt").read_text())


def test_cut_moves_only_the_gate_of_the_break_device():
    print("cutting the committed reference")
    netlist = (ROOT / "spice" / "trimosc_bias.spice").read_text()
    probed = bias_loop.probed_copy(netlist)
    assert probed.splitlines()[0].endswith(" i_dacref nc loop_gate")
    cut = [line for line in probed.splitlines() if line.split()[:1] == ["XM2"]]
    assert cut[0].split()[1:4] == ["m2d", "loop_gate", "rs0"]
    assert probed.count("loop_gate") == 2
    assert len(probed.splitlines()) == len(netlist.splitlines()) - 3


def test_cut_reads_continued_lines():
    print("a device written over two lines")
    netlist = ".subckt trimosc_bias VDD VSS a\nXM2 na\n+ nc rs0 VSS sg13_lv_nmos w=1u\n.ends\n"
    assert "XM2 na loop_gate rs0 VSS" in bias_loop.probed_copy(netlist)


def test_cut_without_its_device_fails():
    print("a reference without the break device or with its gate moved")
    with pytest.raises(bias_loop.LoopError):
        bias_loop.probed_copy(".subckt trimosc_bias VDD VSS\nXM1 nc nc VSS VSS n\n.ends\n")
    with pytest.raises(bias_loop.LoopError):
        bias_loop.probed_copy(".subckt trimosc_bias VDD VSS\nXM2 na nb rs0 VSS n\n.ends\n")
    with pytest.raises(bias_loop.LoopError):
        bias_loop.probed_copy("* no subcircuit\n")
