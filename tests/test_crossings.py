import pytest

from shoal import crossings
from shoal.crossings import CrossingsError

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def table(folder, corner, rows):
    path = folder / corner / "spec"
    path.mkdir(parents=True)
    (path / "table.md").write_text(HEADER + "".join(rows))


def test_verdicts_follow_each_corner(tmp_path):
    table(tmp_path, "tt", ["| gain | at least 1 | 2 | V | tt | 2 | 2 | met on the schematic |\n"])
    table(tmp_path, "ss", ["| gain | at least 1 | 0.5 | V | ss | 0.5 | 0.5 | missed on the schematic |\n"])
    order, cells, limits, units, problems = crossings.group_table(tmp_path, ["tt", "ss"])
    assert order == ["gain"]
    assert cells["gain", "tt"] == "2"
    assert cells["gain", "ss"] == "0.5 (missed)"
    assert problems == []


def test_a_row_without_a_verdict_is_a_problem(tmp_path):
    table(tmp_path, "tt", ["| gain | at least 1 |  | V |  |  |  | not measured: 1 of 1 runs gave no value |\n"])
    _, cells, _, _, problems = crossings.group_table(tmp_path, ["tt"])
    assert problems == ["tt: gain: not measured: 1 of 1 runs gave no value"]
    assert cells["gain", "tt"].startswith("not measured")


def test_missing_run_fails(tmp_path):
    table(tmp_path, "tt", ["| gain | at least 1 | 2 | V | tt | 2 | 2 | met on the schematic |\n"])
    with pytest.raises(CrossingsError, match="missing"):
        crossings.group_table(tmp_path, ["tt", "ss"])


def test_garbled_table_fails(tmp_path):
    table(tmp_path, "tt", ["| gain | at least 1 | 2 | met on the schematic |\n"])
    with pytest.raises(CrossingsError, match="cells"):
        crossings.read_table(tmp_path / "tt" / "spec" / "table.md")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nloop_ugf,tt iph=10.6u,fast,MHz,schematic\n")
    with pytest.raises(CrossingsError, match="unreadable"):
        crossings.read_values(path)


def receiver_values(folder, corner):
    (folder / corner / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f"loop_ugf,{corner} iph=10.6u,3.2,MHz,schematic\n")


def test_offset_at_the_crossings_has_its_own_section(tmp_path):
    row = "| offset | at least -0.6, at most 0.6 | {} | uA | {} | -0.4 | {} | {} |\n"
    table(tmp_path / "blocks", "x1", ["| bandwidth | at least 1 | 2 | MHz | x1 | 2 | 2 | met on the schematic |\n"])
    table(tmp_path / "receiver", "x1", ["| bandwidth | at least 1 | 2 | MHz | x1 | 2 | 2 | met on the schematic |\n"])
    receiver_values(tmp_path / "receiver", "x1")
    table(tmp_path / "offset", "x1", [row.format(0.754, "x1 iph=10.6u", 0.754, "missed on the schematic")])
    text, problems = crossings.write(tmp_path, ["x1"], ["x1"], {"x1": ("ss", "1.62", "0", "low")})
    assert problems == []
    offset = text.split("Offset\n------")[1].split("Recovery against the loop")[0]
    assert "0.754 (missed)" in offset
    assert "bandwidth" not in offset


def test_missing_offset_run_fails(tmp_path):
    table(tmp_path / "blocks", "x1", ["| bandwidth | at least 1 | 2 | MHz | x1 | 2 | 2 | met on the schematic |\n"])
    table(tmp_path / "receiver", "x1", ["| bandwidth | at least 1 | 2 | MHz | x1 | 2 | 2 | met on the schematic |\n"])
    receiver_values(tmp_path / "receiver", "x1")
    with pytest.raises(CrossingsError, match="missing"):
        crossings.write(tmp_path, ["x1"], ["x1"], {"x1": ("ss", "1.62", "0", "low")})


def test_recovery_sits_beside_five_loop_time_constants(tmp_path):
    path = tmp_path / "tt" / "spec"
    path.mkdir(parents=True)
    (path / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "loop_ugf,tt iph=10.6u,3.2,MHz,schematic\n"
        "loop_ugf,tt iph=42.5u,4.8,MHz,schematic\n"
        "light_recovery,tt iph=10.6u,170,ns,schematic\n"
        "light_recovery,tt iph=42.5u,290,ns,schematic\n"
        "step_recovery,tt,230,ns,schematic\n")
    lines = crossings.recovery_table(tmp_path, ["tt"])
    assert lines[0][:2] == ("tt", "iph=10.6u")
    assert lines[0][3] == pytest.approx(5e3 / (2 * 3.14159265 * 3.2), rel=1e-6)
    assert lines[0][4:] == (170, 230)
    assert lines[1][4:] == (290, None)
