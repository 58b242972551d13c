import json
import re
import shutil
from pathlib import Path

import pytest

from jiskin.kit import KitError, open_kit
from jiskin.wire.stack import Row, Source, StackError, bench, cross_check, read_lef, read_stack, worst, write_report

TECH = "libs.tech/magic/sky130A.tech"
RESISTORS = "libs.tech/combined/continuous/models_resistors.spice"
NOMINAL_LEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
STACK_FILES = [
    TECH,
    RESISTORS,
    NOMINAL_LEF,
    "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef",
    "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__min.tlef",
]


@pytest.fixture(scope="module")
def stack():
    return read_stack()


def damaged_kit(tmp_path, kit, relative, words, replacement):
    """Copy the kit's stack files and replace the first line of one that starts with words."""
    for name in STACK_FILES:
        copy = tmp_path / "sky130A" / name
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(kit.top / name, copy)
    path = tmp_path / "sky130A" / relative
    lines = path.read_text().splitlines(keepends=True)
    index = next(index for index, text in enumerate(lines) if text.split()[: len(words)] == words)
    lines[index] = replacement
    path.write_text("".join(lines))
    return str(tmp_path), f"{path}:{index + 1}"


def test_garbled_height_line_fails(tmp_path, kit):
    root, where = damaged_kit(tmp_path, kit, TECH, ["height", "allm3"], " height allm3 2.7861\n")
    with pytest.raises(StackError, match=re.escape(where)):
        read_stack(pdk_root=root)


def test_garbled_resist_line_fails(tmp_path, kit):
    root, where = damaged_kit(tmp_path, kit, TECH, ["resist", "(allm5)/metal5"], " resist (allm5)/metal5 2g9\n")
    with pytest.raises(StackError, match=re.escape(where) + ".*not a number"):
        read_stack(pdk_root=root)


def test_garbled_lef_thickness_fails(tmp_path, kit):
    root, where = damaged_kit(tmp_path, kit, NOMINAL_LEF, ["THICKNESS", "0.8", ";"], "  THICKNESS 0,8 ;\n")
    with pytest.raises(StackError, match=re.escape(where)):
        read_lef(open_kit(root=root), "typ")


def test_missing_metal_fails(tmp_path, kit):
    root, _ = damaged_kit(tmp_path, kit, TECH, ["height", "allm4"], "")
    with pytest.raises(StackError, match="no height line for met4"):
        read_stack(pdk_root=root)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        read_stack()


def test_wrong_kit_name_fails():
    with pytest.raises(KitError, match="'nokit' is not supported"):
        read_stack("nokit")


def test_worst_row_in_either_order():
    source = Source(Path("demo.tech"), 1)
    small = Row("met1", "thickness", 1.02, source, 1.0, source)
    large = Row("met3", "thickness", 1.0, source, 1.05, source)
    assert worst([small, large]) is large
    assert worst([large, small]) is large
    assert large.disagreement_pct == pytest.approx(5.0, rel=1e-12)


def test_met5_sigma_at_tt_by_hand(stack):
    sheet = 29e-3 * (1 + 3.5e-3 * (25 - 30))
    assert stack.metal("met5").sigma("typ", 25.0) == pytest.approx(1 / (sheet * 1.26e-6), rel=1e-12)


def test_met5_over_met3_capacitance_by_hand(stack):
    # aF/um is 1e-12 F/m
    expected = (19.63 * 4 + 2 * 54.15) * 1e-12
    assert stack.capacitance("met5", "met3", 4e-6, "typ") == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("res", ["typ", "high", "low"])
def test_kit_sources_agree(stack, res):
    rows = cross_check(stack, read_lef(stack.kit, res), res)
    assert len(rows) == 10
    assert worst(rows).disagreement_pct < 10.0
    met3 = next(row for row in rows if (row.metal, row.quantity) == ("met3", "thickness"))
    assert met3.disagreement_pct == pytest.approx(5.625, abs=1e-9)


@pytest.mark.parametrize("res", [None, "nom"])
def test_bench_needs_a_known_signoff_res(monkeypatch, capsys, res):
    if res is None:
        monkeypatch.delenv("SIGNOFF_RES", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_RES", res)
    assert bench() != 0
    assert "SIGNOFF_RES" in capsys.readouterr().err


def test_bench_prints_every_row_and_differs_between_corners(monkeypatch, capsys):
    printed = {}
    for res in ("typ", "high"):
        monkeypatch.setenv("SIGNOFF_RES", res)
        assert bench() == 0
        printed[res] = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("#")]
    assert len(printed["typ"]) == 10
    assert all(line.startswith("disagreement_pct = ") for line in printed["typ"])
    assert printed["typ"] != printed["high"]


def test_report_points_at_the_source_line(stack, tmp_path):
    json_path, text_path = write_report(stack, tmp_path)
    thickness = json.loads(json_path.read_text())["metals"]["met3"]["t_m"]
    line = Path(thickness["file"]).read_text().splitlines()[thickness["line"] - 1]
    assert line.split()[:2] == ["height", "allm3"]
    assert f"sky130A.tech:{thickness['line']}" in text_path.read_text()
