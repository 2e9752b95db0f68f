"""Tests of the parallel-device merge on small extracted netlists."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import merge_parallel as mp  # noqa: E402

CELL = """* extracted
.subckt pair vdda vbp ns outp
X0 vdda vbp ns vdda sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=3 ps=8 w=8 l=2
X1 ns vbp vdda vdda sky130_fd_pr__pfet_01v8 ad=5 pd=12 as=1 ps=4 w=8 l=2
X2 vdda vbp ns vdda sky130_fd_pr__pfet_01v8
+ ad=1 pd=4 as=1 ps=4 w=8 l=2
X3 vdda vbp ns vdda sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=2
X4 vdda vdda vdda vdda sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=0 ps=0 w=8 l=2
X5 outp vbp ns vdda sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=8 l=2
C0 ns outp 1.5f
C1 vbp 0 2.25f
.ends
"""


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_units_become_one_instance_with_their_area():
    merged, read, kept, dropped = mp.merge(CELL)
    assert (read, kept, dropped) == (6, 3, 1)
    units = [fields for fields in instances(merged) if "w=8" in fields and "ns" in fields and "outp" not in fields]
    assert len(units) == 1
    fields = units[0]
    assert fields[1:5] == ["ns", "vbp", "vdda", "vdda"]
    assert "m=3" in fields and "mult=3" in fields
    # junctions follow each device's own drain and source: ns holds 3 + 5 + 1 of area in all
    params = dict(field.split("=") for field in fields[6:])
    assert float(params["ad"]) == pytest.approx(3.0)
    assert float(params["as"]) == pytest.approx(1.0)
    assert float(params["pd"]) == pytest.approx(8.0)


def test_other_sizes_and_nets_stay_apart_and_capacitors_stay():
    merged, *_ = mp.merge(CELL)
    kept = instances(merged)
    assert sum("w=4" in fields for fields in kept) == 1
    assert sum("outp" in fields for fields in kept) == 1
    assert not any(fields[1:5] == ["vdda"] * 4 for fields in kept)
    assert "C0 ns outp 1.5f" in merged and "C1 vbp 0 2.25f" in merged
    assert merged.splitlines()[1].startswith(".subckt pair")


def test_counted_devices_add_up():
    text = CELL.replace("w=8 l=2\nX1", "w=8 l=2 m=2 mult=2\nX1")
    _, read, kept, _ = mp.merge(text)
    assert (read, kept) == (7, 3)


@pytest.mark.parametrize("line", [
    "X9 a b c sky130_fd_pr__pfet_01v8 w=1 l=1",
    "X9 a b c d sky130_fd_pr__pfet_01v8 w=1",
    "X9 a b c d sky130_fd_pr__pfet_01v8 w=one l=1",
    "X9 a b c d sky130_fd_pr__pfet_01v8 w=1 l=1 m=2 mult=3",
    "X9 a b c d sky130_fd_pr__pfet_01v8 w=1 l=1 junk",
    "X9 a b c d sky130_fd_pr__res_generic_po w=1 l=1",
    "X9 a sky130_fd_pr__res_generic_po w=1 l=1",
    "X9 a b sky130_fd_pr__res_generic_po w=1 l=1 ad=1",
    "X9 a b c d sky130_fd_pr__cap_mim_m3_1 w=1 l=1",
])
def test_garbled_devices_are_refused(line):
    with pytest.raises(mp.NetlistError):
        mp.merge(CELL.replace(".ends", line + "\n.ends"))


DECAP = """* extracted
.subckt decap vdd vss
X0 vss vdd vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.29 as=9.5k ps=66.9k w=20 l=4
X1 vss damp vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.29 as=0 ps=0 w=20 l=4
X2 vss vdd vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.29 as=0 ps=0 w=20 l=4
X3 vdd damp sky130_fd_pr__res_generic_po w=48 l=11.15
X4 damp vdd sky130_fd_pr__res_generic_po w=48 l=11.15
X5 vdd damp sky130_fd_pr__res_generic_po w=48 l=11.15
X6 vdd damp sky130_fd_pr__res_generic_po w=24 l=11.15
X7 vdd vss sky130_fd_pr__res_generic_po w=48 l=11.15
Cw0 damp vss 11.3p
.ends
"""


def test_parallel_resistors_merge_in_either_direction():
    merged, read, kept, dropped = mp.merge(DECAP)
    assert (read, kept, dropped) == (8, 5, 0)
    resistors = [fields for fields in instances(merged) if "sky130_fd_pr__res_generic_po" in fields]
    assert sorted(fields[1:3] for fields in resistors) == [["damp", "vdd"]] * 2 + [["vdd", "vss"]]
    three = [fields for fields in resistors if "w=48" in fields and "damp" in fields]
    assert len(three) == 1 and "m=3" in three[0]
    assert not any(field.startswith("mult=") for fields in resistors for field in fields)
    capacitors = [fields for fields in instances(merged) if "nfet" in fields[5]]
    assert sorted((fields[2], fields[-2]) for fields in capacitors) == [("damp", "m=1"), ("vdd", "m=2")]
    assert "Cw0 damp vss 11.3p" in merged


def test_command_line(tmp_path, capsys):
    source = tmp_path / "cell.spice"
    source.write_text(CELL)
    target = tmp_path / "merged.spice"
    assert mp.main([str(source), str(target)]) == 0
    assert "instances_kept = 3" in capsys.readouterr().out
    assert target.read_text().startswith("* ")
    assert mp.main([str(tmp_path / "missing.spice"), str(target)]) == 2
    (tmp_path / "empty.spice").write_text("* nothing\n")
    assert mp.main([str(tmp_path / "empty.spice"), str(target)]) == 2
