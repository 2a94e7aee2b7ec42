import shutil
from pathlib import Path

import numpy as np
import pytest

from adfbamp_sim import plots

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def place(runs, bench, corner, cload, case, name=None, other=None):
    folder = plots.run_folder(runs, bench, corner, cload, other)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, folder / (name or f"{bench}.txt"))


def full_tree(runs):
    for corner, cload in plots.LOOP_RUNS:
        place(runs, "loop", corner, cload, "plots_loop.txt")
    for corner, cload in plots.LOCAL_RUNS:
        place(runs, "local", corner, cload, "plots_loop.txt")
    for corner, cload in plots.STEP_RUNS:
        place(runs, "step", corner, cload, "plots_step.txt")
    for corner in plots.POWERUP_RUNS:
        place(runs, "function", corner, None, "plots_function.txt")
    for corner in plots.RAMP_RUNS:
        place(runs, "ramp", corner, plots.RAMP_LOAD, "plots_ramp_fast.txt", other=plots.RAMP_FAST)
        place(runs, "ramp", corner, plots.RAMP_LOAD, "plots_ramp_slow.txt", other=plots.RAMP_SLOW)
    for corner in plots.SUPPLY_RUNS:
        place(runs, "supply", corner, None, "plots_supply_ac.txt", "supply_ac.txt")
        place(runs, "supply", corner, None, "plots_supply_step.txt", "supply_step.txt")
    for corner in plots.LOOP_HEAVY_RUNS:
        place(runs, "loop_heavy", corner, plots.HEAVY_LOAD, "plots_loop.txt", "loop.txt",
              other=plots.HEAVY_RUN)
    for corner in plots.STEP_LIGHT_RUNS:
        place(runs, "step", corner, plots.LIGHT_LOAD, "plots_step.txt")
    for corner in plots.STEP_HEAVY_RUNS:
        place(runs, "step_heavy", corner, plots.HEAVY_LOAD, "plots_step.txt", "step.txt",
              other=plots.HEAVY_RUN)
    for corner in plots.RANGE_RUNS:
        place(runs, "range", corner, plots.RANGE_LOAD, "plots_range.txt")
    for corner in plots.CORNERS:
        place(runs, "moscap", corner, None, "plots_moscap.txt")
        place(runs, "moscap", corner, None, "plots_moscap_run.log", "run.log")
        place(runs, "op", corner, None, "plots_op_run.log", "run.log")


# TABLES

def test_run_folder_layout():
    assert plots.run_folder("build/plots", "loop", "ss_cold", "120p") == \
        Path("build/plots/loop/spec/loop/ss_cold_cload_120p")
    assert plots.run_folder("build/plots", "function", "ff_cold") == \
        Path("build/plots/function/spec/function/ff_cold")
    assert plots.run_folder("build/plots", "ramp", "tt", "120p", "tramp_1u") == \
        Path("build/plots/ramp/spec/ramp/tt_cload_120p_tramp_1u")
    assert plots.run_folder("build/plots", "loop_heavy", "ff_cold", "1n", "heavy_1") == \
        Path("build/plots/loop_heavy/spec/loop_heavy/ff_cold_cload_1n_heavy_1")


def test_load_labels():
    assert [plots.load_label(cload) for cload in ("80p", "330p", "1n")] == \
        ["80 pF", "330 pF", "1 nF"]
    assert plots.curve_label("tt", "1n", ranges=True) == "tt, 1 nF, heavy"
    assert plots.curve_label("ss_cold", "100p", ranges=True) == "ss_cold, 100 pF, light"


def test_supply_tables_read_back(tmp_path):
    place(tmp_path, "supply", "tt", None, "plots_supply_ac.txt", "supply_ac.txt")
    place(tmp_path, "supply", "tt", None, "plots_supply_step.txt", "supply_step.txt")
    rejection = plots.table(tmp_path, "supply", "tt", scale="frequency", real=["rejection"],
                            name="supply_ac")
    assert rejection["rejection"][2] == pytest.approx(55)
    step = plots.table(tmp_path, "supply", "tt", real=["error"], name="supply_step")
    assert step["error"].min() == pytest.approx(-13e-3)
    with pytest.raises(plots.PlotError, match="no table .*supply_ac"):
        plots.table(tmp_path, "supply", "ss_cold", scale="frequency", real=["rejection"],
                    name="supply_ac")


def test_loop_table_read_back(tmp_path):
    place(tmp_path, "loop", "tt", "100p", "plots_loop.txt")
    data = plots.table(tmp_path, "loop", "tt", "100p", "frequency", complex_=["t"])
    assert list(data["frequency"]) == [1, 10, 100, 1e3, 1e4]
    db, phase = plots.gain_curves(data["t"])
    assert db == pytest.approx([60, 40, 20, 0, -20], abs=1e-6)
    # -190 and -260 deg are stored as +170 and +100, so this needs the unwrap
    assert phase == pytest.approx([0, -90, -170, -190, -260], abs=1e-6)


def test_step_table_columns(tmp_path):
    place(tmp_path, "step", "ss_cold", "80p", "plots_step.txt")
    data = plots.table(tmp_path, "step", "ss_cold", "80p", real=["vin", "out", "vf", "vgc"])
    row = list(data["time"]).index(41e-6)
    assert (data["vin"][row], data["out"][row], data["vf"][row], data["vgc"][row]) == \
        pytest.approx((1.0, 0.95, 0.0501, 1.3504))


def test_missing_table_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no table .*tt_cload_100p/loop.txt"):
        plots.table(tmp_path, "loop", "tt", "100p", "frequency", complex_=["t"])


@pytest.mark.parametrize("case, bench, options", [
    ("plots_truncated.txt", "loop", {"scale": "frequency", "complex_": ["t"]}),
    ("plots_wrong_columns.txt", "step", {"real": ["vin", "out", "vf", "vgc"]}),
    ("plots_step.txt", "loop", {"scale": "frequency", "complex_": ["t"]}),
], ids=["truncated", "column_missing", "wrong_bench"])
def test_garbled_table_fails(tmp_path, case, bench, options):
    place(tmp_path, bench, "tt", "100p", case)
    with pytest.raises(plots.PlotError):
        plots.table(tmp_path, bench, "tt", "100p", **options)


def test_window_not_covered_fails(tmp_path):
    place(tmp_path, "function", "tt", None, "plots_function.txt")
    data = plots.table(tmp_path, "function", "tt", real=["vin", "out", "idd"])
    held = plots.span(data, "time", 0, 40e-6, "function tt")
    assert held["time"][-1] == 40e-6 and held["idd"][2] == pytest.approx(900e-6)
    with pytest.raises(plots.PlotError, match="not over"):
        plots.span(data, "time", 0, 150e-6, "function tt")


# RANGE CHANGE

def test_range_deviation_from_level_before_first_toggle(tmp_path):
    place(tmp_path, "range", "tt", "330p", "plots_range.txt")
    data = plots.table(tmp_path, "range", "tt", "330p", real=["pin", "supply", "out"])
    shown = plots.range_deviation(plots.span(data, "time", *plots.RANGE_SPAN, "range tt"), "range tt")
    assert shown["level"] == pytest.approx(0.9, abs=1e-12)
    deviation = dict(zip(np.round(shown["time"] * 1e6, 6), shown["deviation"] * 1e3))
    assert deviation[61.0] == pytest.approx(5.0, abs=1e-9)
    assert deviation[121.0] == pytest.approx(-5.5, abs=1e-9)
    assert deviation[50.0] == pytest.approx(0.2, abs=1e-9)


def test_range_run_too_short_fails(tmp_path):
    place(tmp_path, "range", "tt", "330p", "plots_range.txt")
    data = plots.table(tmp_path, "range", "tt", "330p", real=["pin", "supply", "out"])
    short = {name: column[data["time"] < 150e-6] for name, column in data.items()}
    with pytest.raises(plots.PlotError, match="not over"):
        plots.span(short, "time", *plots.RANGE_SPAN, "range tt")


def test_heavy_step_needs_the_longer_window(tmp_path):
    place(tmp_path, "step_heavy", "tt", "1n", "plots_step.txt", "step.txt", other="heavy_1")
    data = plots.table(tmp_path, "step_heavy", "tt", "1n", real=["vin", "out", "vf", "vgc"],
                       other="heavy_1", name="step")
    early = {name: column[data["time"] <= 86e-6] for name, column in data.items()}
    with pytest.raises(plots.PlotError, match="not over"):
        plots.span(early, "time", 80e-6 + plots.STEP_RANGES_SPAN[0], 80e-6 + plots.STEP_RANGES_SPAN[1],
                   "step_heavy tt 1n")


# PRINTED FIGURES AND OPERATING POINTS

def test_printed_figures():
    found = plots.printed(CASES / "plots_op_run.log", ["node_v1_mv", "node_vf_mv", "moscap_vth_mv"])
    assert found == {"node_v1_mv": 1451.9, "node_vf_mv": 97.4, "moscap_vth_mv": 551.2}


def test_printed_figure_missing_fails():
    with pytest.raises(plots.PlotError, match="no knee_mv"):
        plots.printed(CASES / "plots_op_run.log", ["node_v1_mv", "knee_mv"])


def test_printed_figure_twice_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "plots_moscap_run.log").read_text() * 2)
    with pytest.raises(plots.PlotError, match="twice"):
        plots.printed(log, ["knee_mv"])


def test_printed_figure_not_a_number_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "plots_moscap_run.log").read_text().replace("426.35", "426.35.1"))
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.printed(log, ["knee_mv"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.printed(tmp_path / "run.log", ["knee_mv"])


def test_operating_point_on_curve(tmp_path):
    place(tmp_path, "moscap", "tt", None, "plots_moscap.txt")
    curve = plots.table(tmp_path, "moscap", "tt", scale="vgc", real=["cgc", "cgg"])
    vgc, cgc = plots.operating_point(curve, {"node_v1_mv": 1451.9, "node_vf_mv": 97.4}, "tt")
    assert vgc == pytest.approx(1.3545)
    assert cgc == pytest.approx(820e-15 + 0.1545 / 0.3 * 30e-15, rel=1e-6, abs=0)


def test_operating_point_outside_sweep_fails(tmp_path):
    place(tmp_path, "moscap", "tt", None, "plots_moscap.txt")
    curve = plots.table(tmp_path, "moscap", "tt", scale="vgc", real=["cgc", "cgg"])
    with pytest.raises(plots.PlotError, match="outside the sweep"):
        plots.operating_point(curve, {"node_v1_mv": 97.4, "node_vf_mv": 1451.9}, "tt")


# WHOLE SCRIPT

def test_every_plot_drawn(tmp_path):
    runs, out = tmp_path / "runs", tmp_path / "doc"
    full_tree(runs)
    out.mkdir()
    assert plots.main(["--runs", str(runs), "--out", str(out)]) == 0

    from PIL import Image
    for name in plots.FIGURES:
        path = out / f"{name}.png"
        with Image.open(path) as image:
            assert image.size == (640, 400)
            assert image.info.get("Software") == "doc/plots.py"
        assert path.stat().st_size < 80_000


def test_one_missing_table_draws_nothing(tmp_path, capsys):
    runs, out = tmp_path / "runs", tmp_path / "doc"
    full_tree(runs)
    (plots.run_folder(runs, "moscap", "ff_hot") / "moscap.txt").unlink()
    out.mkdir()
    assert plots.main(["--runs", str(runs), "--out", str(out)]) == 1
    assert "ff_hot/moscap.txt" in capsys.readouterr().err
    assert not list(out.iterdir())


@pytest.mark.parametrize("bench, corner, folder, name", [
    ("loop_heavy", "ff_cold", "ff_cold_cload_1n_heavy_1", "loop.txt"),
    ("step_heavy", "ss_cold", "ss_cold_cload_1n_heavy_1", "step.txt"),
    ("step", "ss_cold", "ss_cold_cload_100p", "step.txt"),
    ("range", "ss_hot", "ss_hot_cload_330p", "range.txt"),
])
def test_missing_range_run_draws_nothing(tmp_path, capsys, bench, corner, folder, name):
    runs, out = tmp_path / "runs", tmp_path / "doc"
    full_tree(runs)
    (runs / bench / "spec" / bench / folder / name).unlink()
    out.mkdir()
    assert plots.main(["--runs", str(runs), "--out", str(out)]) == 1
    assert f"{folder}/{name}" in capsys.readouterr().err
    assert not list(out.iterdir())
