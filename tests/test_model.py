import math

import pytest

from escli import model

LIBRARY = """* two cells of a made-up kit file
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 a VGND VNB VPB VPWR X sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
"""

BLOCKS = {
    "thresholds": {"upper_v": 9.05, "lower_v": 5.98},
    "timers": {"window_us": 2.3, "ontime_us": 4.2, "ontime_max_us": 5.7},
    "power_stage": {"ps_ron_ohm": 80.0, "ps_freewheel_v": -0.64, "ps_vfl_charge_pc": 1.7},
    "idle": {"reservoir_static_nw": 34.0, "vdd_static_nw": 40.0, "reservoir_sample_pj": 17.0,
             "vdd_sample_pj": 1.2},
}


def test_figures_read_from_a_log():
    text = "Note: no title\npower_nw = 2.4e2\n  tap = 0.9  \nrow 3 = 4\nx = y = 2\n"
    assert model.read_figures(text, "log") == {"power_nw": 240.0, "tap": 0.9}


@pytest.mark.parametrize("line", ["window_us = 2.3us", "ontime_us = nan", "peak = inf"])
def test_garbled_figure_fails(line):
    with pytest.raises(model.ModelError):
        model.read_figures(line, "log")


def test_missing_figure_fails():
    with pytest.raises(model.ModelError, match="ontime_us"):
        model.need({"window_us": 2.3}, ["window_us", "ontime_us"], "timers")


def test_kit_cells_taken_by_name():
    text = model.kit_subckts(LIBRARY, ["SKY130_FD_SC_HD__INV_1"])
    assert ".subckt sky130_fd_sc_hd__inv_1" in text
    assert "buf_2" not in text
    assert text.strip().endswith(".ends")


def test_missing_kit_cell_fails():
    with pytest.raises(model.ModelError, match="and2_1"):
        model.kit_subckts(LIBRARY, ["sky130_fd_sc_hd__and2_1"])


def test_deck_composed_with_header_netlist_and_bench_cells(tmp_path):
    shared = tmp_path / "benches"
    shared.mkdir()
    (shared / "harness.spice").write_text(".subckt harness A Y\nXb A 0 0 v v Y sky130_fd_sc_hd__inv_1\n.ends\n")
    deck = ("Title line\n.include $ROOT/benches/harness.spice\n"
            "Xbuf a 0 0 v v b sky130_fd_sc_hd__buf_2\nXdut b c escli_block\n.end\n")
    netlist = (".subckt escli_block A B\nXi A 0 0 v v B sky130_fd_sc_hd__buf_2\n.ends\n"
               ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n")
    text = model.compose_deck(deck, "/run/header.spice", "/run/cells.spice", str(tmp_path), netlist,
                              LIBRARY)
    lines = text.splitlines()
    assert lines[0] == "Title line"
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    assert f".include {tmp_path}/benches/harness.spice" in text
    assert "$ROOT" not in text
    # the netlist defines buf_2 already, the harness needs inv_1
    assert ".subckt sky130_fd_sc_hd__inv_1" in text
    assert ".subckt sky130_fd_sc_hd__buf_2" not in text


def test_deck_with_a_missing_include_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.compose_deck("T\n.include $ROOT/nothing.spice\n", "h", "n", str(tmp_path), "", LIBRARY)


def test_model_arguments_from_block_figures():
    arguments = model.model_arguments(BLOCKS)
    assert arguments["upper_v"] == 9.05
    assert arguments["lower_v"] == 5.98
    assert arguments["ontime_us"] == 4.2
    assert arguments["freewheel_v"] == pytest.approx(0.64)
    assert arguments["switch_ohm"] == 80.0
    assert arguments["res_static_na"] == pytest.approx(4.0)
    assert arguments["res_sample_pc"] == pytest.approx(2.0)
    assert arguments["vdd_sample_pj"] == 1.2


def test_freewheel_drop_with_the_wrong_sign_fails():
    blocks = {name: dict(values) for name, values in BLOCKS.items()}
    blocks["power_stage"]["ps_freewheel_v"] = 0.64
    with pytest.raises(model.ModelError, match="freewheel"):
        model.model_arguments(blocks)


def test_swapped_thresholds_fail():
    blocks = {name: dict(values) for name, values in BLOCKS.items()}
    blocks["thresholds"] = {"upper_v": 5.98, "lower_v": 9.05}
    with pytest.raises(model.ModelError, match="thresholds"):
        model.model_arguments(blocks)


def test_energy_error_either_way():
    assert model.energy_error_pct(200.0, 190.0) == pytest.approx(5.263158, rel=1e-6)
    assert model.energy_error_pct(180.5, 190.0) == pytest.approx(5.0)
    with pytest.raises(model.ModelError):
        model.energy_error_pct(190.0, 0.0)


def first_peak(v_res, v_buf, resistance, ontime):
    # series tank of 10 nF and 100 nF through 15 mH and the loop resistance
    c_eq = 10e-9 * 100e-9 / 110e-9
    alpha = resistance / 30e-3
    omega = math.sqrt(1 / (15e-3 * c_eq) - alpha ** 2)
    peak_time = min(ontime, math.atan(omega / alpha) / omega)
    return (v_res - v_buf) / (omega * 15e-3) * math.exp(-alpha * peak_time) * math.sin(omega * peak_time)


def test_model_episode_first_shot(tmp_path):
    arguments = model.model_arguments(BLOCKS)
    figures = model.run_model(str(tmp_path), ".", arguments, "episode")
    expected = first_peak(figures["episode_vres_first_fire_v"], 1.6, 80.0 + 60.0, 4.2e-6) * 1e3
    assert figures["episode_first_peak_ma"] == pytest.approx(expected, rel=1e-4)
    assert 1.9 < expected < 2.2
    assert figures["episode_vres_end_v"] < 5.98 < figures["episode_vres_end_v"] + 0.5
    assert 9.05 < figures["episode_vres_first_fire_v"] < 9.05 + 0.05

    arguments["switch_ohm"] = 160.0
    slower = model.run_model(str(tmp_path), ".", arguments, "episode")
    assert slower["episode_first_peak_ma"] < figures["episode_first_peak_ma"]
    assert slower["episode_buffer_nj"] < figures["episode_buffer_nj"]


def test_model_without_a_figure_fails(tmp_path):
    arguments = model.model_arguments(BLOCKS)
    del arguments["ontime_us"]
    with pytest.raises(model.ModelError, match="episode"):
        model.run_model(str(tmp_path), ".", arguments, "episode")
