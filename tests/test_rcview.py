# ------------------------------------------------------------------------------
# test_rcview.py    Resistor classes and edited copies of a resistance extraction
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from vartwa import rcview
from vartwa.rcview import RcViewError, classify, effective, net_of

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/rcview"
RC    = (CASES / "rc.spice").read_text()


def names(text):
    return [line.split()[0] for line in text.split("\n") if line[:1] == "R"]


# ---------------------------------------------------------------- classes
@pytest.mark.parametrize("node, net", [("VSS__label20xt53", "VSS"), ("emitter___emitter13xt0", "emitter_"),
                                       ("xc1_cb__w_47182_4814t1", "xc1_cb"), ("xc1_e", "xc1_e")])
def test_net_of_a_piece(node, net):
    assert net_of(node) == net


@pytest.mark.parametrize("net, group", [("VSS", "VSS"), ("xc3_e", "cell 3 emitter"), ("G4", "cell 4 base"),
                                        ("xc4_bi", "cell 4 base"), ("D2", "cell 2 collector"),
                                        ("xc5_cbd", "cell 5 bypass"), ("xc5_cb", "cell 5 bypass"),
                                        ("GT", "terminations"), ("xct_cdx", "terminations"), ("G0", "line ends"),
                                        ("xbg_isum", "bias side and other"), ("emitter_", "bias side and other")])
def test_net_class(net, group):
    assert rcview.net_class(net) == group


def test_known_classes():
    table = classify(RC)
    assert table[("VSS", "1 to 100 ohm")] == [3, pytest.approx(5.0)]
    assert table[("VSS", "100 ohm to 100 kohm")] == [1, pytest.approx(300.0)]
    assert table[("VSS", "100 kohm and more")] == [1, pytest.approx(250000.0)]
    assert table[("cell 1 emitter", "1 to 100 ohm")] == [1, pytest.approx(1.5)]
    assert table[("cell 1 base", "under 1 ohm")] == [1, pytest.approx(0.5)]
    assert table[("cell 1 collector", "under 1 ohm")] == [1, pytest.approx(0.25)]
    assert table[("terminations", "1 to 100 ohm")] == [1, pytest.approx(40.0)]
    assert table[("bias side and other", "1 to 100 ohm")] == [1, pytest.approx(9.25)]
    assert sum(count for count, _ in table.values()) == 10
    assert "cell 1 emitter" in rcview.table_text(table)


def test_size_class_edges():
    assert rcview.size_class(0.999) == "under 1 ohm"
    assert rcview.size_class(1.0) == "1 to 100 ohm"
    assert rcview.size_class(1e5) == "100 kohm and more"


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("Rw3 VSS__label20xn1 VSS 1", "Rw3 VSS__label20xn1 VSS one"),
    lambda text: text.replace("Rw3 VSS__label20xn1 VSS 1", "Rw3 VSS__label20xn1 VSS"),
    lambda text: text.replace("Rw3 VSS__label20xn1 VSS 1", "Rw3 VSS__label20xn1 VSS -1"),
    lambda text: text.replace("Rw6 G1 G1__label3xt0", "Rw6 G1 VSS__label3xt0"),
    lambda text: text.replace(".subckt", "*"),
    lambda text: "\n".join(line for line in text.split("\n") if not line.startswith("Rw")),
])
def test_garbled_or_capacitance_only_netlist_fails(garble):
    with pytest.raises(RcViewError):
        classify(garble(RC))


# ---------------------------------------------------------------- effective resistance
def test_effective_resistance_both_ways():
    # two 2 ohm in parallel and 1 ohm, beside 300 ohm and 250 kohm
    expected = 1.0 / (1.0 / 2.0 + 1.0 / 250300.0)
    assert effective(RC, "VSS__label20xt53", "VSS") == pytest.approx(expected, rel=1e-9)
    assert effective(RC, "VSS", "VSS__label20xt53") == pytest.approx(expected, rel=1e-9)
    assert effective(RC, "VSS__label20xt48", "VSS__label20xt53") > 250.0


def test_effective_resistance_needs_one_net_and_known_nodes():
    with pytest.raises(RcViewError):
        effective(RC, "VSS", "xc1_e")
    with pytest.raises(RcViewError):
        effective(RC, "VSS", "VSS__label20xt999")


# ---------------------------------------------------------------- edited copies
def test_joined_nodes_drop_the_resistors_between_them():
    text = rcview.joined(RC, ["VSS__label20xn1"], "VSS")
    assert "Rw3" not in names(text) and {"Rw1", "Rw2"} <= set(names(text))
    assert "Rw1 VSS__label20xt53 VSS 2" in text
    assert effective(text, "VSS__label20xt53", "VSS") < effective(RC, "VSS__label20xt53", "VSS")


def test_emitter_resistor_is_set():
    found = rcview.emitter_resistors(RC, cells=(1,))
    assert found == {1: "Rw0"}
    text = rcview.revalued(RC, {"Rw0": 0.41})
    assert "Rw0 xc1_e xc1_e__emitter48xt0 0.41" in text
    with pytest.raises(RcViewError):
        rcview.revalued(RC, {"Rw99": 1.0})
    with pytest.raises(RcViewError):
        rcview.emitter_resistors(RC, cells=(1, 2))


def test_opened_above_keeps_smaller_ones():
    text = rcview.opened_above(RC, 1e5)
    assert "Rw4" not in names(text) and "Rw5" in names(text) and "Rfloat0" in names(text)


def test_command_line(tmp_path, capsys):
    out = tmp_path / "copy.spice"
    assert rcview.main(["classify", str(CASES / "rc.spice")]) == 0
    assert "cell 1 emitter" in capsys.readouterr().out
    assert rcview.main(["edit", str(CASES / "rc.spice"), str(out), "--emitter-ohm", "0.5"]) == 1
    assert rcview.main(["edit", str(CASES / "rc.spice"), str(out), "--short", "no such class"]) == 1
    assert rcview.main(["edit", str(CASES / "rc.spice"), str(out), "--open-above", "1e5",
                        "--short", "terminations"]) == 0
    assert "Rw4" not in names(out.read_text()) and "Rw8" not in names(out.read_text())
    assert rcview.main(["classify", str(tmp_path / "absent.spice")]) == 1


# ---------------------------------------------------------------- bench runs
HEADER = """* slow
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.option seed=1 reltol=1e-4
.temp 85
.param vdd=2.25
.param iref=9e-05
"""


def run_folder(tmp_path, header=HEADER, init=True):
    run = tmp_path / "out/spec/sp/slow"
    run.mkdir(parents=True)
    (run / "header.spice").write_text(header)
    if init:
        (tmp_path / "out/spice").mkdir()
        (tmp_path / "out/spice/.spiceinit").write_text("set num_threads=1\n")
    return run


def test_run_settings_from_the_header(tmp_path):
    settings = rcview.run_settings(run_folder(tmp_path))
    assert settings["SIGNOFF_CORNER"] == "slow" and settings["SIGNOFF_TEMP"] == "85"
    assert settings["SIGNOFF_VDD"] == "2.25" and settings["SIGNOFF_IREF"] == "9e-05"
    assert settings["SIGNOFF_SEED"] == "1"
    assert settings["SPICE_USERINIT_DIR"] == str((tmp_path / "out/spice").resolve())
    assert settings["VARTWA_RC_VIEW"] == "1"


@pytest.mark.parametrize("header, init", [(HEADER.replace(".temp 85\n", ""), True),
                                          (HEADER.replace(".param iref=9e-05\n", ""), True),
                                          (HEADER, False)])
def test_run_settings_missing_fail(tmp_path, header, init):
    with pytest.raises(RcViewError):
        rcview.run_settings(run_folder(tmp_path, header, init))
    with pytest.raises(RcViewError):
        rcview.run_settings(tmp_path / "nowhere")


def test_shorted_class_joins_its_pieces_only():
    text = rcview.shorted(RC, ["cell 1 emitter", "terminations"])
    assert "Rw0" not in names(text) and "Rw8" not in names(text)
    assert "X1 xc1_e VSS__label20xt53" in text
    assert "Rw6" in names(text) and "Rw1" in names(text)
    with pytest.raises(RcViewError):
        rcview.shorted(RC, ["cell 4 emitter"])
