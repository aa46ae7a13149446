import os
import shutil

import pytest

from escli import datasheet
from escli.spicedata import DataError

CASES = os.path.join(os.path.dirname(__file__), "cases")
RUN = os.path.join(CASES, "datasheet_run")
VALUES = os.path.join(RUN, "spec", "values.csv")
MODEL = os.path.join(CASES, "model_second_small.csv")


def write(tmp_path, name, content):
    path = tmp_path / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(content)
    return str(path)


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    return str(run)


# post.log

def test_post_log(tmp_path):
    path = write(tmp_path, "post.log", "upper_v = 9.01\n\nlower_v = 5.99\nshots = 10\n")
    assert datasheet.read_post_log(path) == {"upper_v": 9.01, "lower_v": 5.99, "shots": 10.0}


@pytest.mark.parametrize("content", [
    "",
    "upper_v = 9.o1\n",
    "upper_v = nan\n",
    "upper_v =\n",
    "upper_v = 9.01\nupper_v = 9.02\n",
    "worst vgs: 4.808 V at xb.xdut.xls_div.x7\nupper_v = 9.01\n",
    "Traceback (most recent call last):\n",
])
def test_post_log_garbled_fails(tmp_path, content):
    with pytest.raises(DataError):
        datasheet.read_post_log(write(tmp_path, "post.log", content))


def test_post_log_missing_fails(tmp_path):
    with pytest.raises(DataError):
        datasheet.read_post_log(str(tmp_path / "post.log"))


def test_post_figure_missing_fails():
    assert datasheet.post_figure({"upper_v": 9.0}, "upper_v", "post.log") == 9.0
    with pytest.raises(DataError):
        datasheet.post_figure({"upper_v": 9.0}, "lower_v", "post.log")


# values.csv

def test_corner_values():
    rows = datasheet.read_values(VALUES)
    assert datasheet.corner_values(rows, "efficiency", "%", ("tt", "slow", "fast"), VALUES) == {
        "tt": 79.4, "slow": 58.5, "fast": 81.1}
    assert datasheet.corner_values(rows, "shots_per_episode", "", ("fast", "slow"), VALUES) == {
        "fast": 12.0, "slow": 9.0}


def test_corner_values_missing_or_wrong_fails():
    rows = datasheet.read_values(VALUES)
    with pytest.raises(DataError):
        datasheet.corner_values(rows, "efficiency", "%", ("tt", "hot"), VALUES)
    with pytest.raises(DataError):
        datasheet.corner_values(rows, "efficency", "%", ("tt",), VALUES)
    with pytest.raises(DataError):
        datasheet.corner_values(rows, "efficiency", "", ("tt",), VALUES)
    with pytest.raises(DataError):
        datasheet.corner_values(rows + [("efficiency", "tt", 60.0, "%")], "efficiency", "%", ("tt",), VALUES)


def test_mismatch_band_either_order():
    rows = datasheet.read_values(VALUES)
    assert datasheet.mismatch_band(rows, "threshold_upper_mismatch", "tt", VALUES) == (8.9, 9.2, 3)
    assert datasheet.mismatch_band(rows, "threshold_upper_mismatch", "slow", VALUES) == (8.85, 9.25, 2)
    assert datasheet.mismatch_band(rows, "threshold_lower_mismatch", "tt", VALUES) == (5.93, 6.05, 3)


def test_mismatch_band_missing_fails():
    rows = datasheet.read_values(VALUES)
    with pytest.raises(DataError):
        datasheet.mismatch_band(rows, "threshold_upper_mismatch", "hot", VALUES)
    with pytest.raises(DataError):
        datasheet.mismatch_band(rows[1:], "threshold_upper_mismatch", "tt", VALUES)


@pytest.mark.parametrize("content", [
    "",
    "row,where,value,unit\nefficiency,tt,79.4,%\n",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\nefficiency,tt,79.x,%,schematic\n",
    "row,where,value,unit,netlist\nefficiency,tt,,%,schematic\n",
    "row,where,value,unit,netlist\nefficiency,tt, 3sigma,79.4,%,schematic\n",
])
def test_values_garbled_fails(tmp_path, content):
    with pytest.raises(DataError):
        datasheet.read_values(write(tmp_path, "values.csv", content))


def test_values_missing_fails(tmp_path):
    with pytest.raises(DataError):
        datasheet.read_values(str(tmp_path / "values.csv"))


# mismatch samples

def test_threshold_samples():
    samples = datasheet.threshold_samples(RUN, ("tt", "slow"))
    assert samples == {
        "tt": [(1, 9.01, 5.99), (2, 9.1, 6.02), (3, 8.95, 5.97)],
        "slow": [(1, 9.2, 6.08), (2, 8.9, 5.92)],
    }


def test_threshold_samples_in_number_order(tmp_path):
    for number in range(1, 12):
        write(tmp_path, f"spec/thresholds/tt_sample_{number}/post.log",
              f"upper_v = {9 + number / 100}\nlower_v = {6 - number / 100}\n")
    samples = datasheet.threshold_samples(str(tmp_path), ("tt",))["tt"]
    assert [sample for sample, _, _ in samples] == list(range(1, 12))
    assert samples[9] == (10, 9.1, 5.9)


@pytest.mark.parametrize("damage", ["no_log", "gap", "garbled", "no_lower", "no_corner"])
def test_threshold_samples_damaged_fails(tmp_path, damage):
    run = copy_run(tmp_path)
    folder = os.path.join(run, "spec", "thresholds")
    if damage == "no_log":
        os.remove(os.path.join(folder, "tt_sample_2", "post.log"))
    elif damage == "gap":
        shutil.rmtree(os.path.join(folder, "tt_sample_2"))
    elif damage == "garbled":
        write(tmp_path, "run/spec/thresholds/slow_sample_1/post.log", "upper_v = 9.2\nlower_v = 6,08\n")
    elif damage == "no_lower":
        write(tmp_path, "run/spec/thresholds/slow_sample_1/post.log", "upper_v = 9.2\n")
    else:
        for name in ("fast_sample_1", "fast_sample_2"):
            shutil.rmtree(os.path.join(folder, name))
    with pytest.raises(DataError):
        datasheet.threshold_samples(run, ("tt", "slow", "fast"))


def test_threshold_samples_no_folder_fails(tmp_path):
    with pytest.raises(DataError):
        datasheet.threshold_samples(str(tmp_path), ("tt",))


# model output

def test_model_second():
    columns = datasheet.read_model_second(MODEL)
    assert len(columns["time_s"]) == 26
    assert columns["time_s"][0] == 0.0 and columns["time_s"][-1] == 1.0
    assert columns["vres_v"][1] == 9.0 and columns["vbuf_v"][1] == 1.6
    found = datasheet.episodes(columns["time_s"], columns["armed"])
    assert len(found) == 7
    assert found[0] == (0.1386, 0.1396)
    assert found[-1] == (0.9763, 0.9773)


def test_episodes():
    assert datasheet.episodes([0, 1, 2, 3, 4, 5], [0, 1, 1, 0, 1, 1]) == [(1, 3), (4, 5)]
    assert datasheet.episodes([0, 1, 2, 3], [1, 0, 0, 1]) == [(0, 1), (3, 3)]
    assert datasheet.episodes([0, 1, 2], [0, 0, 0]) == []


HEADER = "time_s,vres_v,vbuf_v,armed\n"


@pytest.mark.parametrize("content", [
    "",
    "# comment only\n",
    "time_s,vbuf_v,vres_v,armed\n0,9,1.6,0\n1,6,2.5,0\n",
    HEADER + "0,9,1.6,0\n",
    HEADER + "0,9,1.6,0\n1,6,2.5,2\n",
    HEADER + "0,9,1.6,0\n1,6,x,0\n",
    HEADER + "0,9,1.6,0\n1,6,2.5\n",
    HEADER + "1,9,1.6,0\n0,6,2.5,0\n",
])
def test_model_second_garbled_fails(tmp_path, content):
    with pytest.raises(DataError):
        datasheet.read_model_second(write(tmp_path, "second.csv", content))


def test_model_second_missing_fails(tmp_path):
    with pytest.raises(DataError):
        datasheet.read_model_second(str(tmp_path / "second.csv"))


# first shot

def shot_columns():
    from escli.spicedata import read_wrdata
    return read_wrdata(os.path.join(RUN, "spec", "shot", "tt", "shot.dat"))


def test_shot_window():
    columns = shot_columns()
    rise, fall, end = datasheet.shot_window(columns["time"], columns["v(fire)"], columns["il"], 1.8)
    assert rise == pytest.approx(10.0e-6)
    assert fall == pytest.approx(14.0e-6)
    assert end == pytest.approx(28.0e-6)


def test_shot_window_settle_level():
    columns = shot_columns()
    _, _, end = datasheet.shot_window(columns["time"], columns["v(fire)"], columns["il"], 1.8, settle=0.1)
    assert end == pytest.approx(27.0e-6)


def test_shot_window_wrong_signals_fail():
    columns = shot_columns()
    time, fire, current = columns["time"], columns["v(fire)"], columns["il"]
    # FIRE inverted, current reversed, no FIRE, freewheel cut short
    with pytest.raises(DataError):
        datasheet.shot_window(time, [1.8 - level for level in fire], current, 1.8)
    with pytest.raises(DataError):
        datasheet.shot_window(time, fire, [-i for i in current], 1.8)
    with pytest.raises(DataError):
        datasheet.shot_window(time, [0.0] * len(time), current, 1.8)
    with pytest.raises(DataError):
        datasheet.shot_window(time[:10], fire[:10], current[:10], 1.8)


def test_vdd(tmp_path):
    assert datasheet.read_vdd(os.path.join(RUN, "spec", "shot", "tt", "run.sp")) == 1.8
    with pytest.raises(DataError):
        datasheet.read_vdd(write(tmp_path, "a.sp", "title\n.param vdd=1.8\n.param vdd=1.62\n"))
    with pytest.raises(DataError):
        datasheet.read_vdd(write(tmp_path, "b.sp", "title\n.param vddio=1.8\n"))
    with pytest.raises(DataError):
        datasheet.read_vdd(str(tmp_path / "c.sp"))


# sources

def test_netlist_kind(tmp_path):
    assert datasheet.netlist_kind(os.path.join(RUN, "spec", "shot", "tt")) == "extracted core"
    write(tmp_path, "schematic/cells.spice", "* The cells of bench timers\n* escli_bias\n.subckt escli_bias A\n.ends\n")
    assert datasheet.netlist_kind(str(tmp_path / "schematic")) == "schematic"
    with pytest.raises(DataError):
        datasheet.same_netlist_kind([os.path.join(RUN, "spec", "shot", "tt"), str(tmp_path / "schematic")])
    write(tmp_path, "garbled/cells.spice", ".subckt escli_bias A\n.ends\n")
    with pytest.raises(DataError):
        datasheet.netlist_kind(str(tmp_path / "garbled"))
    with pytest.raises(DataError):
        datasheet.netlist_kind(str(tmp_path / "absent"))


def test_run_kind(tmp_path):
    assert datasheet.run_kind(RUN) == "signoff run"
    write(tmp_path, "sim/.signoff", "")
    assert datasheet.run_kind(str(tmp_path / "sim")) == "signoff sim"
    with pytest.raises(DataError):
        datasheet.run_kind(str(tmp_path))


def test_folder_label():
    assert datasheet.folder_label("/work/clone/build/signoff/escli") == "build/signoff/escli"
    assert datasheet.folder_label("/work/clone/build/x/build/y") == "build/y"
    assert datasheet.folder_label("runs/escli/") == "runs/escli"


# plots

@pytest.mark.parametrize("plot", ["first-shot", "thresholds", "efficiency"])
def test_plot_from_run(tmp_path, plot):
    image = tmp_path / "plot.png"
    assert datasheet.main([plot, RUN, str(image)]) == 0
    assert image.stat().st_size > 10000


def test_plot_model_second(tmp_path):
    image = tmp_path / "plot.png"
    assert datasheet.main(["model-second", RUN, str(image), "--csv", MODEL]) == 0
    assert image.stat().st_size > 10000


@pytest.mark.parametrize("plot, damage", [
    ("first-shot", "spec/shot/tt/shot.dat"),
    ("first-shot", "spec/shot/tt/run.sp"),
    ("thresholds", "spec/values.csv"),
    ("thresholds", "spec/thresholds/fast_sample_2/cells.spice"),
    ("efficiency", "spec/episode/slow/cells.spice"),
    ("efficiency", "report.json"),
    ("model-second", None),
])
def test_plot_missing_input_fails(tmp_path, plot, damage):
    run = copy_run(tmp_path)
    if damage:
        os.remove(os.path.join(run, damage))
    image = tmp_path / "plot.png"
    assert datasheet.main([plot, run, str(image)]) == 1
    assert not image.exists()


def test_plot_sample_count_mismatch_fails(tmp_path):
    run = copy_run(tmp_path)
    shutil.rmtree(os.path.join(run, "spec", "thresholds", "tt_sample_3"))
    image = tmp_path / "plot.png"
    assert datasheet.main(["thresholds", run, str(image)]) == 1
    assert not image.exists()


def test_layout_missing_gds_fails(tmp_path):
    image = tmp_path / "plot.png"
    assert datasheet.main(["layout", str(tmp_path), str(image), "escli_rail"]) == 1
    assert not image.exists()
