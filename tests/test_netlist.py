# ============================================================================
# test_netlist.py: parallel-device merge of an extracted netlist
# ============================================================================

import pytest

from deskew.netlist import NetlistError, main, merge, number

SUBCKT = """* cell, extracted
.subckt cell A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.4 ps=4 w=1 l=0.15
X1 VSS A Y VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=6 as=0.8 ps=8 w=1 l=0.15
X2 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.4 ps=4 w=2 l=0.15
X3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=136.6 ps=1.14544k w=0.42 l=0.35
X4 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
C0 Y VSS 1.5e-15
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_numbers_with_suffixes():
    assert number("1.14544k") == pytest.approx(1145.44)
    assert number("2.5f") == pytest.approx(2.5e-15)
    assert number("3meg") == pytest.approx(3e6)
    assert number("-0.5") == -0.5
    with pytest.raises(NetlistError):
        number("1.2x")


def test_parallel_pair_merged_with_mean_areas():
    text, kept, shorted = merge(SUBCKT)
    assert (kept, shorted) == (3, 1)
    first = devices(text)[0]
    assert first[:6] == ["X0", "VSS", "A", "Y", "VSS", "sky130_fd_pr__nfet_01v8"]
    fields = dict(word.split("=") for word in first[6:])
    # X0 is written with its source and drain swapped to match X1, so its ad
    # and as change places before the mean is taken.
    assert float(fields["ad"]) == pytest.approx((0.4 + 0.6) / 2)
    assert float(fields["as"]) == pytest.approx((0.2 + 0.8) / 2)
    assert float(fields["pd"]) == pytest.approx((4 + 6) / 2)
    assert float(fields["ps"]) == pytest.approx((2 + 8) / 2)
    assert fields["m"] == "2"


def test_other_width_and_other_nets_stay_apart():
    text, kept, shorted = merge(SUBCKT)
    names = [line[0] for line in devices(text)]
    assert names == ["X0", "X2", "X4"]
    assert all("m=" not in " ".join(line) for line in devices(text)[1:])


def test_shorted_device_left_out_and_other_lines_kept():
    text, kept, shorted = merge(SUBCKT)
    assert "X3" not in text
    assert "C0 Y VSS 1.5e-15" in text
    assert text.splitlines()[1] == ".subckt cell A Y VDD VSS"
    assert text.splitlines()[-1] == ".ends"


def test_garbled_lines_fail():
    with pytest.raises(NetlistError):
        merge("X0 Y A VSS VSS nfet ad=0.2 pd=2 as=0.4 w=1 l=0.15\n")
    with pytest.raises(NetlistError):
        merge("X0 Y A VSS VSS nfet ad=0.2 pd=2 as=0.4 ps 4 w=1 l=0.15\n")
    with pytest.raises(NetlistError):
        merge(SUBCKT.replace("X4 Y A VDD VDD", "X4 Y A\n+ VDD VDD"))


def test_command_writes_and_fails(tmp_path, capsys):
    source = tmp_path / "cell.spice"
    source.write_text(SUBCKT)
    target = tmp_path / "out" / "cell.spice"
    assert main([str(source), str(target)]) == 0
    assert target.read_text().startswith("* Written by python3 -m deskew.netlist")
    assert main([str(tmp_path / "missing.spice"), str(target)]) == 2
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell A\n.ends\n")
    assert main([str(empty), str(target)]) == 2
    assert "holds no device" in capsys.readouterr().err
