import pytest

from jiskin.kit import KitError, cell_area, open_kit


def test_wrong_kit_name_fails():
    with pytest.raises(KitError, match="nokit"):
        open_kit("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        open_kit()


def test_kit_missing_under_root_fails(tmp_path):
    with pytest.raises(KitError, match="not found"):
        open_kit(root=str(tmp_path))


def test_unknown_process_has_no_model_file(kit):
    with pytest.raises(KitError, match="model file missing"):
        kit.model_files("nokit", "nom", "nom")


def test_corner_model_files_are_listed_one_by_one(kit, tt):
    names = [path.name for path in kit.model_files(tt.process, tt.res, tt.cap)]
    assert names == [
        "parameters_fet_tt.spice",
        "parameters_res_nom.spice",
        "parameters_cap_nom.spice",
        "models_global.spice",
        "models_fet.spice",
    ]


def test_schematic_netlist_and_liberty_of_the_kit(kit, tt):
    assert kit.cell_spice.is_file()
    assert kit.cell_spice.name == "sky130_fd_sc_hd.spice"
    assert kit.cell_liberty(tt.kit_table).name == "sky130_fd_sc_hd__tt_025C_1v80.lib"


def test_unknown_liberty_corner_fails(kit):
    with pytest.raises(KitError, match="kit Liberty missing"):
        kit.cell_liberty("tt_999C_9v99")


def test_area_of_inv_2_by_hand(kit):
    # SIZE 1.380 BY 2.720 in the kit's cell LEF
    assert cell_area(kit.cell_lef, "sky130_fd_sc_hd__inv_2") == pytest.approx(1.38 * 2.72, rel=1e-12)


def test_garbled_size_line_fails(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO demo_cell\n  SIZE 1.38 2.72 ;\nEND demo_cell\n")
    with pytest.raises(KitError, match="unreadable SIZE"):
        cell_area(lef, "demo_cell")


def test_cell_without_size_fails(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO demo_cell\n  CLASS CORE ;\nEND demo_cell\n")
    with pytest.raises(KitError, match="no SIZE"):
        cell_area(lef, "demo_cell")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(KitError, match="cell LEF missing"):
        cell_area(tmp_path / "absent.lef", "demo_cell")
