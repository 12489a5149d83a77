# ------------------------------------------------------------------------------
# test_bench.py    Bench settings, HBT netlist walk, drift, re-read and cell heating
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from vartwa import bench, measure
from vartwa.measure import MeasureError
from vartwa.ngspice import COMMAND_CHARS, Session, SimulationError
from vartwa.tables import read_table
from vartwa.touchstone import read_sparams
from vartwa.trim import read_readings

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/bench"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
LOADS = "RSRC rfin 0 50\nRLOAD rfout 0 50"


# ---------------------------------------------------------------- settings
@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("VARTWA_LINE_INDUCTOR", raising=False)
    monkeypatch.delenv("VARTWA_LINE_SCALE", raising=False)
    monkeypatch.delenv("VARTWA_CURVES", raising=False)
    monkeypatch.delenv("VARTWA_CELL_DTEMP", raising=False)
    monkeypatch.delenv("VARTWA_CHOKE_NH", raising=False)
    monkeypatch.delenv("VARTWA_SPIRAL_SENSE", raising=False)
    monkeypatch.delenv("VARTWA_STABILITY", raising=False)
    return tmp_path


@pytest.mark.parametrize("text, value", [("100e-6", 100e-6), ("9e-05", 90e-6), (" 0.00011 ", 110e-6)])
def test_iref_is_read_in_amperes(corner, monkeypatch, text, value):
    monkeypatch.setenv("SIGNOFF_IREF", text)
    assert bench.reference_current() == pytest.approx(value, rel=1e-12)


def test_missing_iref_exits_non_zero(corner, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_IREF", raising=False)
    assert bench.main(["sp"]) == 1
    assert "SIGNOFF_IREF is not set" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "100u", "abc", "nan", "inf", "-100e-6", "0", "100"])
def test_garbled_iref_exits_non_zero(corner, monkeypatch, capsys, text):
    monkeypatch.setenv("SIGNOFF_IREF", text)
    assert bench.main(["sp"]) == 1
    assert "SIGNOFF_IREF is" in capsys.readouterr().err


@pytest.mark.parametrize("section, wanted", [("res_wcs", "high"), ("res_typ_mismatch", "typ"), ("res_bcs", "low"),
                                             ("res_wcs_mismatch", "high")])
def test_wiring_follows_the_resistor_corner(corner, monkeypatch, section, wanted):
    header = corner / "header.spice"
    header.write_text(f".lib /kit/models/cornerRES.lib {section}\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert bench.wiring_set() == wanted


def test_missing_header_exits_non_zero(corner, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_IREF", "100e-6")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main(["sp"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_header_without_a_resistor_corner_exits_non_zero(corner, monkeypatch, capsys):
    header = corner / "header.spice"
    header.write_text(".lib /kit/models/cornerMOSlv.lib mos_tt\n")
    monkeypatch.setenv("SIGNOFF_IREF", "100e-6")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert bench.main(["sp"]) == 1
    assert "resistor corners" in capsys.readouterr().err


def test_series_line_form_uses_the_product_netlist(corner):
    assert bench.macro(corner) == bench.MACRO


def test_skin_line_form_swaps_every_line_inductor(corner, monkeypatch):
    monkeypatch.setenv("VARTWA_LINE_INDUCTOR", "skin")
    *product, copy = bench.macro(corner)
    text = copy.read_text()
    assert product == bench.MACRO[:-1] and copy.parent == corner
    assert len(re.findall(r"(?m)^XL[GD]\d .* vartwa_lloss_skin l=", text)) == 14
    assert not re.search(r"(?m)^[^*].*vartwa_lloss(?!_skin)", text)
    assert re.search(r"(?m)^\+ .*\blmain=0\.939$", text)
    assert "XCH   VCC DT vartwa_choke" in text
    product_text = bench.TOP.read_text()
    assert text.replace("vartwa_lloss_skin", "vartwa_lloss").replace("lmain=0.939", "lmain=1") == product_text


def test_skin_main_winding_matches_the_inductor_models():
    body = re.search(r"(?s)\.subckt vartwa_lline_skin .*?\.ends", bench.INDUCTORS.read_text())[0]
    assert re.search(r"(?m)^L0 A M \{([0-9.]+)\*l\}", body)[1] == str(bench.SKIN_MAIN)
    assert "vartwa_lloss_skin" in body


def test_skin_form_of_a_macro_without_lmain_fails():
    with pytest.raises(bench.SettingError, match="lmain"):
        bench.skin_sections(bench.TOP.read_text().replace(" lmain=1", ""))


@pytest.mark.parametrize("form", ["Skin", "parallel", ""])
def test_unknown_line_form_exits_non_zero(corner, monkeypatch, capsys, form):
    monkeypatch.setenv("SIGNOFF_IREF", "100e-6")
    monkeypatch.setenv("VARTWA_LINE_INDUCTOR", form)
    assert bench.main(["sp"]) == 1
    assert "VARTWA_LINE_INDUCTOR" in capsys.readouterr().err


def section_defaults(text):
    line = next(line for line in text.split("\n") if "lsec=" in line)
    return {name: float(value) for name, value in re.findall(r"(\w+)=([0-9.]+)n", line)}


@pytest.mark.parametrize("scale", [0.95, 1.05])
def test_line_scale_moves_every_section_and_not_the_choke(corner, monkeypatch, scale):
    monkeypatch.setenv("VARTWA_LINE_SCALE", str(scale))
    *product, copy = bench.macro(corner)
    wanted = section_defaults(bench.TOP.read_text())
    found = section_defaults(copy.read_text())
    assert product == bench.MACRO[:-1] and copy.parent == corner
    assert found["lchoke"] == wanted["lchoke"] == 15
    for name in ("lsec", "lendg", "lendd"):
        assert found[name] == pytest.approx(scale * wanted[name], rel=1e-6)


def test_line_scale_and_skin_form_together(corner, monkeypatch):
    monkeypatch.setenv("VARTWA_LINE_SCALE", "1.05")
    monkeypatch.setenv("VARTWA_LINE_INDUCTOR", "skin")
    copy = bench.macro(corner)[-1]
    text = copy.read_text()
    assert len(re.findall(r"(?m)^XL[GD]\d .* vartwa_lloss_skin l=", text)) == 14
    assert section_defaults(text)["lsec"] == pytest.approx(1.05 * section_defaults(bench.TOP.read_text())["lsec"])


def test_line_scale_unset_is_the_product_netlist(corner, monkeypatch):
    monkeypatch.setenv("VARTWA_LINE_SCALE", "1")
    assert bench.macro(corner) == bench.MACRO


@pytest.mark.parametrize("text", ["abc", "0.4", "2.5", "-1", "nan"])
def test_garbled_line_scale_exits_non_zero(corner, monkeypatch, capsys, text):
    monkeypatch.setenv("SIGNOFF_IREF", "100e-6")
    monkeypatch.setenv("VARTWA_LINE_SCALE", text)
    assert bench.main(["sp"]) == 1
    assert "VARTWA_LINE_SCALE" in capsys.readouterr().err


# ---------------------------------------------------------------- spiral sense
def coupling_values(text):
    return {match[0].split()[0]: float(match[4]) for match in map(bench.COUPLING.fullmatch, text.split("\n"))
            if match}


def test_drawn_sense_is_the_product_netlist(corner, monkeypatch):
    monkeypatch.setenv("VARTWA_SPIRAL_SENSE", "drawn")
    assert bench.macro(corner) == bench.MACRO
    assert len(coupling_values(bench.TOP.read_text())) == 91


def test_mirrored_sense_flips_base_to_collector_only(corner, monkeypatch):
    monkeypatch.setenv("VARTWA_SPIRAL_SENSE", "mirrored")
    copy = bench.macro(corner)[-1]
    product, mirrored = coupling_values(bench.TOP.read_text()), coupling_values(copy.read_text())
    assert product.keys() == mirrored.keys()
    across = [name for name in product if name[1] != name[3]]
    assert len(across) == 49 and "KG1D1" in across and "KG1G2" not in across
    for name, value in product.items():
        assert mirrored[name] == (-value if name in across else value)
    assert product["KG1G2"] < 0 < product["KG1D1"]
    assert copy.read_text().count("\n") == bench.TOP.read_text().count("\n")


def test_off_sense_removes_every_coupling(corner, monkeypatch):
    monkeypatch.setenv("VARTWA_SPIRAL_SENSE", "off")
    text = bench.macro(corner)[-1].read_text()
    assert not re.search(r"(?im)^K", text)
    kept = [line for line in bench.TOP.read_text().split("\n") if not bench.COUPLING.fullmatch(line)]
    assert text == "\n".join(kept)


def test_sense_and_skin_form_together(corner, monkeypatch):
    monkeypatch.setenv("VARTWA_SPIRAL_SENSE", "mirrored")
    monkeypatch.setenv("VARTWA_LINE_INDUCTOR", "skin")
    text = bench.macro(corner)[-1].read_text()
    assert "lmain=0.939" in text
    assert coupling_values(text)["KG3D3"] == -coupling_values(bench.TOP.read_text())["KG3D3"]
    assert len(re.findall(r"(?m)^XL[GD]\d .* vartwa_lloss_skin l=", text)) == 14


def test_uncoupled_macro_has_no_k_lines_whatever_the_sense(corner, monkeypatch):
    monkeypatch.setenv("VARTWA_SPIRAL_SENSE", "mirrored")
    text = bench.macro(corner, coupled=False)[-1].read_text()
    assert not re.search(r"(?im)^K", text) and re.search(r"(?m)^LG1 ", text)


@pytest.mark.parametrize("name, coupled", [("tran", False), ("p1db", False), ("dc", False), ("stress", False),
                                           ("settle", False), ("sp", True), ("noise", True), ("psrr", True),
                                           ("model", True)])
def test_only_small_signal_benches_carry_the_coupling(corner, monkeypatch, name, coupled):
    seen = {}

    def stop(*_args, **settings):
        seen.update(settings)
        raise bench.SettingError("stopped before the simulation")

    monkeypatch.setattr(bench, "Bench", stop)
    monkeypatch.setenv("SIGNOFF_IREF", "100e-6")
    assert bench.main([name]) == 1
    assert seen.get("coupled", True) is coupled


@pytest.mark.parametrize("text", ["Drawn", "mirror", "", "1"])
def test_unknown_spiral_sense_exits_non_zero(corner, monkeypatch, capsys, text):
    monkeypatch.setenv("SIGNOFF_IREF", "100e-6")
    monkeypatch.setenv("VARTWA_SPIRAL_SENSE", text)
    assert bench.main(["sp"]) == 1
    assert "VARTWA_SPIRAL_SENSE" in capsys.readouterr().err


def test_mirroring_a_macro_without_cross_coupling_fails():
    text = "\n".join(line for line in bench.TOP.read_text().split("\n")
                     if not (bench.COUPLING.fullmatch(line) and line.split()[1][1] != line.split()[2][1]))
    with pytest.raises(bench.SettingError, match="base-to-collector"):
        bench.sensed(text, "mirrored")


def test_a_hand_written_coupling_fails():
    text = bench.TOP.read_text().replace("KG1G2 LG1 LG2 {", "KG1G2 LG1 LG2 0.03 {")
    for sense in ("mirrored", "off"):
        with pytest.raises(bench.SettingError, match="KG1G2"):
            bench.sensed(text, sense)


def test_scaling_a_macro_without_its_sections_fails():
    with pytest.raises(bench.SettingError, match="section values"):
        bench.scaled_sections(".subckt vartwa A B lchoke=15n\n.ends\n", 1.05)


@pytest.mark.parametrize("text, wanted", [("0", False), ("1", True)])
def test_curve_sweeps_are_asked_for_by_0_or_1(corner, monkeypatch, text, wanted):
    monkeypatch.setenv("VARTWA_CURVES", text)
    assert bench.curves() is wanted


def test_curve_sweeps_are_off_by_default(corner):
    assert bench.curves() is False


@pytest.mark.parametrize("name", ["sp", "noise"])
@pytest.mark.parametrize("text", ["yes", "", "2", "true"])
def test_garbled_curve_setting_exits_non_zero(corner, monkeypatch, capsys, name, text):
    monkeypatch.setenv("SIGNOFF_IREF", "100e-6")
    monkeypatch.setenv("VARTWA_CURVES", text)
    assert bench.main([name]) == 1
    assert "VARTWA_CURVES" in capsys.readouterr().err


# ---------------------------------------------------------------- netlist walk
def test_walk_finds_every_hbt_with_its_nodes():
    found = bench.hbts([CASES / "hbt_walk.spice"], ports=["in", "out", "vcc", "0"])
    assert sorted(found) == [
        ("xdut.xp1.xqa", "out", "in", "xdut.xp1.mid"),
        ("xdut.xp1.xqb", "xdut.xp1.mid", "in", "0"),
        ("xdut.xq3", "vcc", "vcc", "out"),
    ]


def test_walk_without_top_cell_fails(tmp_path):
    netlist = tmp_path / "no_top.spice"
    netlist.write_text((CASES / "hbt_walk.spice").read_text().replace("vartwa", "other"))
    with pytest.raises(SimulationError):
        bench.hbts([netlist])


def test_walk_of_missing_file_fails():
    with pytest.raises(OSError):
        bench.hbts([CASES / "absent.spice"])


# ---------------------------------------------------------------- cell and replica devices
def cell_list(names):
    return [(f"xdut.xcore.{name}", f"xdut.xcore.c{index}", "b", "e") for index, name in enumerate(names)]


@pytest.mark.parametrize("form", ["xc{}.xq1", "xc{}_xq1"])
def test_cell_devices_in_cell_order_in_either_netlist(form):
    names = [form.format(cell) for cell in (3, 1, 2, 6, 5, 4)] + ["xc1.xq2", "xbg_x233"]
    found = bench.cell_devices(cell_list(names), "xq1")
    assert found == [f"xdut.xcore.{form.format(cell)}" for cell in range(1, 7)]


def test_cell_devices_with_a_cell_missing_fail():
    with pytest.raises(SimulationError):
        bench.cell_devices(cell_list([f"xc{cell}.xq1" for cell in range(1, 6)]), "xq1")


def test_cell_devices_do_not_take_the_core_for_a_cell():
    names = [f"xc{cell}.xq1" for cell in range(1, 7)] + ["xcore.xq1"]
    assert len(bench.cell_devices(cell_list(names), "xq1")) == 6


def test_replica_devices_are_found_by_their_nodes():
    devices = [("x1", "xdut.xcore.xbg_xrep_mid", "b", "e"), ("x2", "xdut.xcore.xc1_mid", "b", "e"),
               ("x3", "c", "xdut.xcore.xbg.xrep.rb", "e")]
    assert [path for path, *_nodes in bench.replica_devices(devices)] == ["x1", "x3"]
    with pytest.raises(SimulationError):
        bench.replica_devices(devices[1:2])


# ---------------------------------------------------------------- ramp peaks and drift
RAMP = {"c": [0.5, 1.2, 2.4, 1.0], "e": [0.1, 0.2, 0.4, 0.1], "b": [0.0, 0.5, 0.9, 0.8]}


def test_ramp_peak_is_the_largest_collector_emitter_difference():
    peaks = bench.ramp_peaks([("xq1", "c", "b", "e"), ("xq2", "b", "c", "0")],
                             lambda node: [0.0] * 4 if node == "0" else RAMP[node])
    assert peaks == pytest.approx({"xq1": 2.0, "xq2": 0.9})


def test_ramp_peak_keeps_the_sign_of_collector_less_emitter():
    peaks = bench.ramp_peaks([("xq1", "e", "b", "c")], RAMP.get)
    assert peaks["xq1"] == pytest.approx(-0.4)


@pytest.mark.parametrize("trace", [[], [0.0, float("nan")], ["0.1", "0.2"]])
def test_ramp_peak_of_a_garbled_trace_fails(trace):
    with pytest.raises(MeasureError):
        bench.ramp_peaks([("xq1", "c", "b", "e")], lambda node: trace if node == "c" else [0.0, 0.0])


def test_ramp_peak_without_devices_fails():
    with pytest.raises(MeasureError):
        bench.ramp_peaks([], RAMP.get)


def test_junction_peaks_over_every_hbt():
    peaks = bench.junction_peaks([("xq1", "c", "b", "e"), ("xq2", "b", "c", "0")],
                                 lambda node: [0.0] * 4 if node == "0" else RAMP[node])
    assert peaks["vce"] == pytest.approx(2.0)
    assert peaks["vbe"] == pytest.approx(2.4)
    assert peaks["veb"] == pytest.approx(0.1)
    assert peaks["vcb"] == pytest.approx(1.5)


def test_junction_peaks_in_either_device_order():
    devices = [("xq1", "c", "b", "e"), ("xq2", "e", "b", "c")]
    forward = bench.junction_peaks(devices, RAMP.get)
    backward = bench.junction_peaks(devices[::-1], RAMP.get)
    assert forward == backward
    assert forward["veb"] == pytest.approx(1.5)
    assert forward["vce"] == pytest.approx(2.0)


@pytest.mark.parametrize("trace", [[], [0.0, float("nan"), 0.0, 0.0], [0.1, 0.2]])
def test_junction_peaks_of_a_garbled_trace_fail(trace):
    with pytest.raises(MeasureError):
        bench.junction_peaks([("xq1", "c", "b", "e")], lambda node: trace if node == "c" else [0.0] * 4)


def test_junction_peaks_without_devices_fail():
    with pytest.raises(MeasureError):
        bench.junction_peaks([], RAMP.get)


def test_section_currents_add_the_cells_beyond_each_section():
    found = bench.section_currents([1e-3, 2e-3, 3e-3, 4e-3, 5e-3, 6e-3], [1e-5] * 5 + [2e-5])
    assert found["collector_section0_ma"] == pytest.approx(21.0)
    assert found["collector_section1_ma"] == pytest.approx(20.0)
    assert found["collector_section5_ma"] == pytest.approx(6.0)
    assert found["base_section6_ma"] == pytest.approx(0.07)
    reversed_cells = bench.section_currents([6e-3, 5e-3, 4e-3, 3e-3, 2e-3, 1e-3], [1e-5] * 6)
    assert reversed_cells["collector_section0_ma"] == pytest.approx(21.0)
    assert reversed_cells["collector_section5_ma"] == pytest.approx(1.0)


@pytest.mark.parametrize("collectors, bases", [([1e-3] * 5, [1e-5] * 6), ([1e-3] * 5 + [-1e-3], [1e-5] * 6),
                                               ([1e-3] * 6, [1e-5] * 5 + [float("nan")]), ([], [])])
def test_section_currents_of_garbled_cells_fail(collectors, bases):
    with pytest.raises(MeasureError):
        bench.section_currents(collectors, bases)


def test_drift_is_the_change_in_percent():
    assert bench.drift_pct(3.5e-3, 3.37e-3) == pytest.approx(3.857566, rel=1e-6)
    assert bench.drift_pct(2.0, 1.0) == pytest.approx(100.0)
    assert bench.drift_pct(0.96, 1.0) == pytest.approx(-4.0)


@pytest.mark.parametrize("current, reference", [(1.0, 0.0), (-1.0, 1.0), (float("nan"), 1.0), ("1", 1.0)])
def test_drift_of_a_garbled_current_fails(current, reference):
    with pytest.raises(MeasureError):
        bench.drift_pct(current, reference)


# ---------------------------------------------------------------- cell dissipation
def cell_pairs():
    devices, volts, currents = [], {"0": 0.0}, {}
    for cell in range(1, 7):
        devices += [(f"xdut.xcore.xc{cell}_xq1", f"mid{cell}", f"bi{cell}", f"e{cell}"),
                    (f"xdut.xcore.xc{cell}_xq2", f"d{cell}", f"cb{cell}", f"mid{cell}")]
        volts.update({f"e{cell}": 0.05, f"mid{cell}": 1.15, f"d{cell}": 2.35 + 0.01 * cell})
        currents.update({f"xdut.xcore.xc{cell}_xq1": 3.4e-3, f"xdut.xcore.xc{cell}_xq2": 3.39e-3})
    devices.append(("xdut.xcore.x233", "vbb", "br", "er1"))
    return devices, volts, currents


def test_cell_power_is_vce_times_ic_of_both_hbts():
    devices, volts, currents = cell_pairs()
    powers = bench.cell_powers(devices, volts.get, currents)
    assert powers[0] == pytest.approx(1.1 * 3.4e-3 + 1.21 * 3.39e-3, rel=1e-9)
    assert powers[5] == pytest.approx(1.1 * 3.4e-3 + 1.26 * 3.39e-3, rel=1e-9)
    assert len(powers) == 6 and sum(powers) == pytest.approx(47.5599e-3, rel=1e-9)


def test_cell_power_with_a_reversed_current_fails():
    devices, volts, currents = cell_pairs()
    currents["xdut.xcore.xc3_xq2"] = -3.39e-3
    currents["xdut.xcore.xc3_xq1"] = -3.4e-3
    with pytest.raises(MeasureError):
        bench.cell_powers(devices, volts.get, currents)


@pytest.mark.parametrize("value", [None, float("nan")])
def test_cell_power_with_a_missing_current_fails(value):
    devices, volts, currents = cell_pairs()
    currents["xdut.xcore.xc4_xq1"] = value
    with pytest.raises(MeasureError):
        bench.cell_powers(devices, volts.get, currents)


def test_cell_power_without_a_cascode_fails():
    devices, volts, currents = cell_pairs()
    with pytest.raises(SimulationError):
        bench.cell_powers([device for device in devices if device[0] != "xdut.xcore.xc2_xq2"], volts.get, currents)


# ---------------------------------------------------------------- re-read check
def kit_header(folder, seed):
    sections = {"MOSlv": "mos_tt_mismatch", "MOShv": "mos_tt_mismatch", "RES": "res_typ_mismatch",
                "CAP": "cap_typ_mismatch", "HBT": "hbt_typ_mismatch"}
    lines = [f".lib {MODELS}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".option seed={seed}", ".temp 25", ".param vdd=2.5"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def environment(tmp_path, monkeypatch):
    cells = sorted((ROOT / "build/netlist").glob("vartwa_*.spice"))
    cells += [ROOT / "design/spice/vartwa_biasgen.spice", ROOT / "design/spice/vartwa_core.spice"]
    if len(cells) < 3 or not MODELS.is_dir():
        pytest.fail("the leaf netlists (make netlists) and the kit's models are needed")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in cells))
    monkeypatch.setenv("SIGNOFF_HEADER", str(kit_header(tmp_path, 7)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_IREF", "100e-6")
    monkeypatch.delenv("SIGNOFF_TRIM_CODE", raising=False)
    monkeypatch.delenv("VARTWA_LINE_INDUCTOR", raising=False)
    monkeypatch.delenv("VARTWA_LINE_SCALE", raising=False)
    monkeypatch.delenv("VARTWA_CURVES", raising=False)
    monkeypatch.delenv("VARTWA_CELL_DTEMP", raising=False)
    monkeypatch.delenv("VARTWA_CHOKE_NH", raising=False)
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    return tmp_path


def test_reread_of_the_same_netlist_passes(environment, capsys):
    run = bench.Bench("RSRC rfin 0 50\nRLOAD rfout 0 50")
    run.trim()
    run.reread()
    assert "reread_error = 0" in capsys.readouterr().out


def test_trim_leaves_its_readings_in_the_tester_format(environment):
    run = bench.Bench("RSRC rfin 0 50\nRLOAD rfout 0 50")
    run.trim()
    pairs = dict(read_readings(environment / "trim.csv"))
    assert sorted(pairs) == list(range(16))
    assert [pairs[code] for code in range(16)] == pytest.approx([run.readings[code] for code in range(16)], rel=1e-9)


def test_reread_of_a_netlist_with_one_cell_fewer_fails(environment):
    run = bench.Bench("RSRC rfin 0 50\nRLOAD rfout 0 50")
    run.trim()
    netlist = environment / "cells.spice"
    fewer = environment / "vartwa_fewer.spice"
    fewer.write_text("\n".join(line for line in netlist.read_text().split("\n") if not line.startswith("XC6 ")))
    run.session.load(run.deck.replace(str(netlist), str(fewer)))
    with pytest.raises(SimulationError):
        run.reread()


# ---------------------------------------------------------------- bench outcomes
def test_out_of_range_sample_is_measured_and_counted(environment, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_IREF", "50e-6")
    assert bench.main(["sp"]) == 0
    out = capsys.readouterr().out
    assert "trim_code = 15" in out
    assert "trim_out_of_range = 1" in out
    assert "s21_8db_pass = " in out
    freq, _sparams = read_sparams(environment / "sparams.csv")
    assert freq.size == 600 and freq[0] == pytest.approx(0.1e9) and freq[-1] == pytest.approx(60e9)
    assert not (environment / "sparams_low.csv").exists()


@pytest.mark.parametrize("name", ["sp", "settle"])
def test_garbled_netlist_exits_non_zero(environment, monkeypatch, capsys, name):
    garbled = environment / "garbled.spice"
    garbled.write_text(".subckt vartwa_cell B C VCAS VSS\nXQ1 MID B E VSS npn13G2_typo Nx=8\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(garbled))
    assert bench.main([name]) == 1
    assert "Error" in capsys.readouterr().err


def test_unknown_bench_is_refused(capsys):
    assert bench.main(["ac"]) == 2


# ---------------------------------------------------------------- forced trim code
@pytest.mark.parametrize("text, code", [("", None), ("0", 0), ("7", 7), ("15.0", 15)])
def test_forced_code_reads_a_code(monkeypatch, text, code):
    monkeypatch.setenv("SIGNOFF_TRIM_CODE", text)
    assert bench.forced_code() == code


@pytest.mark.parametrize("text", ["7.5", "16", "-1", "seven", "nan"])
def test_forced_code_refuses_a_non_code(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_TRIM_CODE", text)
    with pytest.raises(bench.SettingError):
        bench.forced_code()


@pytest.mark.parametrize("text, wanted", [("1", True), ("0", False)])
def test_record_setting_reads_zero_or_one(monkeypatch, text, wanted):
    monkeypatch.setenv(bench.RECORD_SETTING, text)
    assert bench.switched_on(bench.RECORD_SETTING) is wanted


@pytest.mark.parametrize("text", ["yes", "2", ""])
def test_record_setting_refuses_other_values(monkeypatch, text):
    monkeypatch.setenv(bench.RECORD_SETTING, text)
    with pytest.raises(bench.SettingError):
        bench.switched_on(bench.RECORD_SETTING)


# ---------------------------------------------------------------- cell temperature offset
@pytest.mark.parametrize("text, kelvin", [("", 0.0), (" ", 0.0), ("0", 0.0), ("3.2", 3.2), ("-1.5", -1.5), ("2e0", 2.0)])
def test_cell_dtemp_reads_kelvin(monkeypatch, text, kelvin):
    monkeypatch.setenv(bench.DTEMP_SETTING, text)
    assert bench.cell_dtemp() == kelvin


def test_cell_dtemp_is_zero_when_unset(monkeypatch):
    monkeypatch.delenv(bench.DTEMP_SETTING, raising=False)
    assert bench.cell_dtemp() == 0.0


@pytest.mark.parametrize("text", ["3K", "three", "nan", "inf", "1,5"])
def test_cell_dtemp_refuses_a_non_number(monkeypatch, text):
    monkeypatch.setenv(bench.DTEMP_SETTING, text)
    with pytest.raises(bench.SettingError):
        bench.cell_dtemp()


def test_garbled_cell_dtemp_exits_non_zero(corner, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_IREF", "100e-6")
    monkeypatch.setenv(bench.DTEMP_SETTING, "warm")
    assert bench.main(["dc"]) == 1
    assert bench.DTEMP_SETTING in capsys.readouterr().err


# On the schematic at seed 7 the cells' current rises by about 0.8 % a kelvin.
@pytest.mark.parametrize("text, drift", [("2", 1.59), ("-2", -1.59)])
def test_heated_cells_move_their_current_and_leave_the_trim_alone(environment, monkeypatch, capsys, text, drift):
    cold = bench.Bench(LOADS)
    cold.trim()
    current = cold.cell_current()

    monkeypatch.setenv(bench.DTEMP_SETTING, text)
    hot = bench.Bench(LOADS)
    hot.trim()
    assert [hot.readings[code] for code in range(16)] == [cold.readings[code] for code in range(16)]
    assert hot.code == cold.code
    assert bench.drift_pct(hot.cell_current(), current) == pytest.approx(drift, rel=0.1)
    hot.reread()
    assert f"cell_dtemp_k = {float(text):g}" in capsys.readouterr().out


# ---------------------------------------------------------------- pin waveforms
def test_pin_sources_are_plain_dc_unless_asked(environment):
    plain = bench.Bench(LOADS).deck.split("\n")
    driven = bench.Bench(LOADS, pins="pwl(0 0 1 0)").deck.split("\n")
    names = ["VT0   trim0 0 dc 0", "VT1   trim1 0 dc 0", "VT2   trim2 0 dc 0", "VT3   trim3 0 dc 0",
             "VTEST test 0 dc 0"]
    assert all(name in plain for name in names)
    assert all(f"{name} pwl(0 0 1 0)" in driven for name in names)
    assert [line for line in plain if line not in names] == [line for line in driven if line[:5] not in
                                                               ("VT0  ", "VT1  ", "VT2  ", "VT3  ", "VTEST")]


def test_pin_levels_follow_the_code_bits():
    assert bench.pin_levels(2.5, 8, True) == {"vt0": 0.0, "vt1": 0.0, "vt2": 0.0, "vt3": 2.5, "vtest": 2.5}
    assert bench.pin_levels(2.25, 1, False) == {"vt0": 2.25, "vt1": 0.0, "vt2": 0.0, "vt3": 0.0, "vtest": 0.0}


def test_pin_edge_and_held_waveforms():
    assert bench.edge(0.0, 2.5) == "[ 0 0 1e-08 0 1.1e-08 2.5 ]"
    assert bench.edge(2.75, 0.0) == "[ 0 2.75 1e-08 2.75 1.1e-08 0 ]"
    assert bench.held(2.25) == "[ 0 2.25 1 2.25 ]"


def test_drive_moves_only_the_pins_that_change():
    run = type("Run", (), {"session": Recorder()})()
    bench.drive(run, bench.held(2.5), bench.pin_levels(2.5, 7, False), bench.pin_levels(2.5, 8, False))
    commands = run.session.commands
    assert commands[0] == "alter @vcc[pwl] = [ 0 2.5 1 2.5 ]"
    assert "alter @vt3[pwl] = [ 0 0 1e-08 0 1.1e-08 2.5 ]" in commands
    assert "alter @vt0[pwl] = [ 0 2.5 1e-08 2.5 1.1e-08 0 ]" in commands
    assert "alter @vtest[pwl] = [ 0 0 1 0 ]" in commands
    assert len(commands) == 6


# On the schematic at seed 7 (code 8) a full-scale trim change settles in 49 ns, TEST
# in 35 ns, a 100 ns ramp in 101 ns, and the trim pins switch between 0.58 and 0.86 V.
def test_settle_bench_on_the_schematic(environment, capsys):
    assert bench.main(["settle"]) == 0
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out)}
    assert 30 < figures["settle_trim_full_ns"] < 80
    assert 5 < figures["settle_trim_step_ns"] < 40
    assert 80 < figures["settle_powerup_fast_ns"] < 150
    assert 700 < figures["settle_powerup_ns"] < 1000
    assert 1 < figures["settle_test_off_ns"] < 5 and 20 < figures["settle_test_on_ns"] < 60
    assert 0.4 < figures["trim_vil_v"] < 0.7 < figures["trim_vih_v"] < 1.0
    assert figures["trim_off_below_v"] < figures["trim_vil_v"] and figures["trim_on_above_v"] > figures["trim_vih_v"]
    assert 1.5 < figures["test_vil_v"] < figures["test_vih_v"] < 2.0
    assert 20 < figures["trim_cap_ff"] < 80 and 40 < figures["test_cap_ff"] < 150
    assert figures["reread_error"] == 0


# ---------------------------------------------------------------- save lists
class Recorder:
    def __init__(self):
        self.commands = []

    def command(self, text):
        self.commands.append(text)


def test_long_save_list_is_split_under_the_command_limit():
    names = [f"v(xdut.xcore.node{index:03d})" for index in range(120)]
    run = type("Run", (), {"session": Recorder()})()
    bench.Bench.save(run, *names)
    first, *saves = run.session.commands
    assert first == "delete all" and len(saves) == 6
    assert all(len(line) <= bench.SAVE_CHARS and line.startswith("save ") for line in saves)
    assert [name for line in saves for name in line.split()[1:]] == names


def test_short_save_list_is_one_command_and_none_saves_all():
    run = type("Run", (), {"session": Recorder()})()
    bench.Bench.save(run, "i(vcc)", "v(iref)")
    assert run.session.commands == ["delete all", "save i(vcc) v(iref)"]
    run.session.commands.clear()
    bench.Bench.save(run)
    assert run.session.commands == ["delete all"]


def test_session_refuses_a_command_ngspice_would_cut():
    session = Session()
    assert session.command("echo " + "a" * (COMMAND_CHARS - 6) + "Z")[-1].endswith("Z")
    with pytest.raises(SimulationError):
        session.command("echo " + "a" * (COMMAND_CHARS - 4))


# ---------------------------------------------------------------- wiring of the extraction
def test_extraction_gets_the_cells_wiring_and_a_schematic_does_not(corner, monkeypatch, capsys):
    flat = corner / "flat.spice"
    flat.write_text((ROOT / "tests/cases/wiring/core.spice").read_text())
    monkeypatch.setenv("SIGNOFF_NETLIST", str(flat))
    monkeypatch.delenv("VARTWA_RC_VIEW", raising=False)
    wired = bench.core_netlist(corner, "typ")
    assert wired != flat and "Rwire_c6_collector" in wired.read_text()
    hierarchy = corner / "cells.spice"
    hierarchy.write_text(".subckt vartwa_cell B C\n.ends\n.subckt vartwa_core A\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(hierarchy))
    assert bench.core_netlist(corner, "typ") == hierarchy
    assert "wiring_carried = 1" in capsys.readouterr().out


def test_resistance_extracted_view_is_used_as_it_is(corner, monkeypatch):
    flat = corner / "flat.spice"
    flat.write_text((ROOT / "tests/cases/wiring/core.spice").read_text())
    monkeypatch.setenv("SIGNOFF_NETLIST", str(flat))
    monkeypatch.setenv("VARTWA_RC_VIEW", "1")
    assert bench.core_netlist(corner, "typ") == flat


# ---------------------------------------------------------------- supply rejection
SUPPLY_FREQ = np.logspace(7, math.log10(20e9), 166)
PEAK_HZ     = SUPPLY_FREQ[64]      # 190.5 MHz


def band_pass_db(freq, gain, centre, quality):
    """A second-order band-pass of the given peak gain, in dB."""
    ratio = freq / centre
    return 20 * np.log10(gain / np.abs(1 + 1j * quality * (ratio - 1 / ratio)))


def test_supply_figures_of_a_band_pass():
    gain_db = band_pass_db(SUPPLY_FREQ, 0.75, PEAK_HZ, 0.8)
    figures = bench.supply_figures(SUPPLY_FREQ, gain_db)
    assert figures["vcc_rfout_max_db"] == pytest.approx(20 * math.log10(0.75), abs=1e-9)
    assert figures["vcc_rfout_max_ghz"] == pytest.approx(PEAK_HZ / 1e9, rel=1e-12)
    in_band = band_pass_db(np.array([SUPPLY_FREQ[100]]), 0.75, PEAK_HZ, 0.8)[0]
    assert figures["vcc_rfout_band_max_db"] == pytest.approx(in_band, abs=1e-9)
    for name, frequency in bench.SUPPLY_SPOTS.items():
        wanted = band_pass_db(np.array([frequency]), 0.75, PEAK_HZ, 0.8)[0]
        assert figures[f"vcc_rfout_{name}_db"] == pytest.approx(wanted, abs=0.02)


def test_supply_figures_of_a_first_order_high_pass_peak_at_the_top():
    corner_hz = 150e6
    ratio = 1j * SUPPLY_FREQ / corner_hz
    figures = bench.supply_figures(SUPPLY_FREQ, 20 * np.log10(np.abs(ratio / (1 + ratio))))
    assert figures["vcc_rfout_max_db"] == pytest.approx(-10 * math.log10(1 + (corner_hz / 20e9) ** 2), abs=1e-9)
    assert figures["vcc_rfout_max_ghz"] == pytest.approx(20.0, rel=1e-9)
    assert figures["vcc_rfout_100mhz_db"] == pytest.approx(-10 * math.log10(1 + 1.5 ** 2), abs=0.02)


@pytest.mark.parametrize("low_first", [True, False])
def test_supply_figures_pick_the_higher_of_two_peaks(low_first):
    first, second = (-6.0, -2.0) if low_first else (-2.0, -6.0)
    gain_db = np.maximum(band_pass_db(SUPPLY_FREQ, 10 ** (first / 20), PEAK_HZ, 3.0),
                         band_pass_db(SUPPLY_FREQ, 10 ** (second / 20), SUPPLY_FREQ[130], 3.0))
    figures = bench.supply_figures(SUPPLY_FREQ, gain_db)
    assert figures["vcc_rfout_max_db"] == pytest.approx(-2.0, abs=1e-9)
    where = SUPPLY_FREQ[130] if low_first else PEAK_HZ
    assert figures["vcc_rfout_max_ghz"] == pytest.approx(where / 1e9, rel=1e-12)
    assert figures["vcc_rfout_band_max_db"] == pytest.approx(-2.0 if low_first else -6.0, abs=1e-9)


@pytest.mark.parametrize("garble", ["nan", "short", "narrow", "text"])
def test_supply_figures_of_a_garbled_curve_fail(garble):
    freq, gain_db = SUPPLY_FREQ.copy(), band_pass_db(SUPPLY_FREQ, 0.75, PEAK_HZ, 0.8)
    if garble == "nan":
        gain_db[40] = math.nan
    elif garble == "short":
        gain_db = gain_db[:-1]
    elif garble == "narrow":
        freq, gain_db = freq[:-2], gain_db[:-2]
    else:
        gain_db = gain_db.astype(str)
    with pytest.raises(MeasureError):
        bench.supply_figures(freq, gain_db)


# Below the choke's resonance the collector line follows VCC, and RFOUT sees it
# through the 22 pF output DC block into 50 ohm.
def test_psrr_bench_on_the_schematic(environment, capsys):
    assert bench.main(["psrr"]) == 0
    figures = {name: float(value) for name, value in re.findall(r"(\w+) = (\S+)", capsys.readouterr().out)}
    table = read_table(environment / "psrr.csv", ["frequency_hz", "gain_db"])
    freq, gain_db = table["frequency_hz"], table["gain_db"]
    assert freq[0] == pytest.approx(10e6) and freq[-1] == pytest.approx(20e9) and freq.size == 166

    block = 2 * math.pi * freq[0] * 50 * 22.02e-12
    assert gain_db[0] == pytest.approx(20 * math.log10(block / math.hypot(1, block)), abs=0.3)
    assert 0.15 < figures["vcc_rfout_max_ghz"] < 0.25
    assert figures["vcc_rfout_max_db"] == pytest.approx(gain_db.max(), abs=1e-4)
    assert figures["vcc_rfout_1ghz_db"] < figures["vcc_rfout_max_db"] - 6


def test_psrr_bench_on_a_garbled_netlist_exits_non_zero(environment, monkeypatch, capsys):
    garbled = environment / "garbled.spice"
    garbled.write_text(".subckt vartwa_cell B C VCAS VSS\nXQ1 MID B E VSS npn13G2_typo Nx=8\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(garbled))
    assert bench.main(["psrr"]) == 1
    assert "Error" in capsys.readouterr().err


# ---------------------------------------------------------------- choke setting
@pytest.mark.parametrize("text, value", [("30", 30.0), (" 60 ", 60.0), ("15", 15.0), ("1e2", 100.0)])
def test_choke_setting_reads_nanohenry(monkeypatch, text, value):
    monkeypatch.setenv("VARTWA_CHOKE_NH", text)
    assert bench.choke_nh() == value


def test_choke_setting_unset_is_the_macro_own(monkeypatch):
    monkeypatch.delenv("VARTWA_CHOKE_NH", raising=False)
    assert bench.choke_nh() is None
    assert bench.macro_choke_nh(bench.TOP.read_text()) == 15.0
    with pytest.raises(bench.SettingError, match="lchoke"):
        bench.macro_choke_nh(".subckt vartwa A B lsec=0.46n\n.ends\n")


@pytest.mark.parametrize("text", ["abc", "15e-9", "5", "500", "nan", "-30", "30n"])
def test_garbled_choke_setting_exits_non_zero(corner, monkeypatch, capsys, text):
    monkeypatch.setenv("SIGNOFF_IREF", "100e-6")
    monkeypatch.setenv("VARTWA_CHOKE_NH", text)
    assert bench.main(["prbs"]) == 1
    assert "VARTWA_CHOKE_NH" in capsys.readouterr().err


def test_choke_setting_reaches_the_macro_instance(environment, monkeypatch, capsys):
    own = bench.Bench("RSRC rfin 0 50\nRLOAD rfout 0 50")
    assert "lchoke" not in own.deck
    monkeypatch.setenv("VARTWA_CHOKE_NH", "60")
    larger = bench.Bench("RSRC rfin 0 50\nRLOAD rfout 0 50")
    assert re.search(r"(?m)^XDUT .* vartwa wire=0 lchoke=60n$", larger.deck)
    assert "choke_nh = 60" in capsys.readouterr().out


# ---------------------------------------------------------------- prbs patterns
def longest(bits, value):
    return max(length for _first, length in measure.runs(np.tile(bits, 3), value))


def test_prbs7_is_a_maximal_length_sequence():
    bits = bench.prbs7()
    assert bits.size == 127 and bits.sum() == 64
    windows = {tuple(np.roll(bits, -index)[:7]) for index in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows
    assert longest(bits, 1) == 7 and longest(bits, 0) == 6


def test_long_run_pattern_holds_one_run_of_31_each_way():
    bits = bench.long_run_pattern()
    assert bits.size == 127 + 62 and bits.sum() == 64 + 31
    for value in (0, 1):
        lengths = sorted({length for _first, length in measure.runs(np.tile(bits, 3), value)})
        assert lengths[-1] == 31 and lengths[-2] <= 7


@pytest.mark.parametrize("pattern", [bench.prbs7, bench.long_run_pattern])
def test_nrz_points_give_the_bits_mid_bit_and_repeat_seamlessly(pattern):
    bits = pattern()
    points = np.array(bench.nrz_points(bits, 0.1))
    assert np.all(np.diff(points[:, 0]) > 0)
    assert points[0, 1] == points[-1, 1] and points[-1, 0] == pytest.approx(bits.size * bench.BIT_TIME)
    middle = np.interp((np.arange(bits.size) + 0.5) * bench.BIT_TIME, points[:, 0], points[:, 1])
    assert np.array_equal(middle > 0, bits == 1) and np.allclose(np.abs(middle), 0.1, rtol=0, atol=1e-12)
    edge = np.interp(bench.EDGE_TIME / 2, points[:, 0], points[:, 1])
    assert edge == pytest.approx(0.0 if bits[0] != bits[-1] else points[0, 1], abs=1e-12)


class Holder:
    def __init__(self, session):
        self.session = session


def test_patterns_switch_and_repeat_in_ngspice(environment):
    session = Session()
    session.load(f"* patterns\n{bench.prbs_ports()}\nRIN rfin 0 50\nRFAR rfout 0 1")
    for name, pattern in bench.PATTERNS.items():
        bits = pattern()
        bench.select_pattern(Holder(session), name)
        session.command("save v(src)")
        session.command(f"tran 1p {2 * bits.size * bench.BIT_TIME:g} 0 5p")
        instants = (np.arange(2 * bits.size) + 0.5) * bench.BIT_TIME
        middle = np.interp(instants, np.real(session.vector("time")), np.real(session.vector("v(src)")))
        assert np.allclose(middle, np.where(np.tile(bits, 2) == 1, 0.1, -0.1), atol=1e-9)


def nrz_record(bits, sign=1.0, drift=0.0):
    """Ideal NRZ for settle, the record and its tail, delayed 100 ps, with a drift in V a period."""
    settle = 2 * bits.size * bench.BIT_TIME
    time = np.arange(0, settle + 2 * bits.size * bench.BIT_TIME + 0.6e-9, 1e-12)
    points = np.array(bench.nrz_points(bits, 0.2))
    source = np.interp((time - 100e-12) % (bits.size * bench.BIT_TIME), points[:, 0], points[:, 1])
    return time, sign * source + drift * time / (bits.size * bench.BIT_TIME), settle


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_pattern_figures_of_ideal_nrz(sign):
    bits = bench.prbs7()
    time, out, settle = nrz_record(bits, sign)
    delays = np.arange(0, 500) * 1e-12
    found, figures = bench.pattern_figures("prbs7", time, out, bits, settle, delays)
    assert found.sign == sign
    assert figures["prbs7_eye_pct"] == pytest.approx(100.0)
    assert figures["prbs7_swing_mv"] == pytest.approx(400.0)
    assert figures["prbs7_sag_ones_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["prbs7_run_ones_bits"] == 7 and figures["prbs7_run_zeros_bits"] == 6
    assert 120 <= figures["prbs7_delay_ps"] <= 140


def test_pattern_figures_of_an_unsettled_record_raise():
    bits = bench.long_run_pattern()
    time, out, settle = nrz_record(bits, drift=0.002)
    with pytest.raises(MeasureError, match="not settled"):
        bench.pattern_figures("run31", time, out, bits, settle, np.arange(0, 500) * 1e-12)


def test_lower_corner_is_taken_against_s21_at_1_ghz():
    freq = np.logspace(6, math.log10(2e9), 167)
    corner = 150e6
    s21 = 4 * (1j * freq / corner) / (1 + 1j * freq / corner)
    figures = bench.lower_corner_figures(freq, measure.db(s21))
    at_1ghz = abs(4 * (1j * 1e9 / corner) / (1 + 1j * 1e9 / corner))
    assert figures["s21_1ghz_db"] == pytest.approx(20 * math.log10(at_1ghz), abs=1e-3)
    ratio = (at_1ghz / 4) ** 2 / 2
    assert figures["lower_corner_mhz"] == pytest.approx(corner * math.sqrt(ratio / (1 - ratio)) / 1e6, rel=5e-3)


def test_stability_figures_over_the_wide_band():
    freq = np.linspace(0.1e9, 100e9, 1000)
    s = {"s_1_1": np.full(1000, 0.3 + 0j), "s_1_2": np.full(1000, 0.1 + 0j),
         "s_2_1": np.full(1000, 2.0 + 0j), "s_2_2": np.full(1000, 0.4 + 0j)}
    s["s_2_1"][330] = 8.0
    s["s_1_2"][900] = 0.6
    figures = bench.stability_figures(freq, s)
    assert figures["s21_peak_db"] == pytest.approx(20 * math.log10(8.0), rel=1e-12)
    assert figures["s21_peak_ghz"] == pytest.approx(freq[330] / 1e9, rel=1e-12)
    assert figures["mu_min_100_ghz"] == pytest.approx(freq[900] / 1e9, rel=1e-12)
    # K is lowest at the gain peak, mu where the feedback peaks
    assert figures["k_min_100"] == pytest.approx(measure.rollett_k(0.3, 0.1, 8.0, 0.4), rel=1e-12)
    assert figures["k_min_100_ghz"] == pytest.approx(freq[330] / 1e9, rel=1e-12)
    assert figures["k_min_100"] < 1 < measure.rollett_k(0.3, 0.1, 2.0, 0.4)
