import pytest

from adfbamp_sim import agreement


def write_run(runs, name, corner, values, folder=None):
    bench = agreement.BENCHES[name]
    path = runs / name / "spec" / bench / (folder or corner)
    path.mkdir(parents=True)
    lines = ["proof: a line that is no figure"] + [f"{key} = {value}" for key, value in values.items()]
    (path / "command.log").write_text("\n".join(lines) + "\n")


def figures(name, model, transistor, settle=(3.3, 3.0)):
    values = {"settle_model_us": settle[0], "settle_transistor_us": settle[1]}
    for load in agreement.LOADS[name]:
        values.update({f"ugb_model_khz_{load}": model, f"ugb_transistor_khz_{load}": transistor,
                       f"pm_model_deg_{load}": 60.5, f"pm_transistor_deg_{load}": 60.0})
    return values


def drop_figure(log, name):
    log.write_text("\n".join(line for line in log.read_text().splitlines()
                             if name not in line) + "\n")


def every_run(runs, light=(101.0, 100.0), heavy=(49.0, 50.0)):
    for corner in agreement.CORNERS:
        write_run(runs, "light", corner, figures("light", *light))
        folder = f"{corner}_cload_1n_heavy_1" if corner == "tt" else corner
        write_run(runs, "heavy", corner, figures("heavy", *heavy), folder)


def test_table_of_known_runs(tmp_path):
    every_run(tmp_path)
    table = agreement.rows(tmp_path)
    assert len(table) == 5 * 3 + 5 * 2
    light = [row for row in table if row[0] == "light"]
    heavy = [row for row in table if row[0] == "heavy"]
    # The difference keeps its sign: the light model is 1% fast, the heavy one 2% slow
    assert all(row[5] == pytest.approx(1.0) for row in light)
    assert all(row[5] == pytest.approx(-2.0) for row in heavy)
    assert {row[2] for row in heavy} == {"330p", "1n"}
    out = tmp_path / "table.rst"
    agreement.write(out, table, "test runs")
    text = out.read_text()
    assert "Written by model/agreement.py from test runs" in text
    assert "+1.00%" in text and "-2.00%" in text and "1 nF" in text


def test_missing_run_fails(tmp_path):
    every_run(tmp_path)
    log = tmp_path / "heavy" / "spec" / "model_heavy" / "ff_hot" / "command.log"
    log.unlink()
    with pytest.raises(agreement.AgreementError, match="no log"):
        agreement.rows(tmp_path)


def test_missing_figure_fails(tmp_path):
    every_run(tmp_path)
    drop_figure(tmp_path / "light" / "spec" / "model" / "ss_hot" / "command.log",
                "pm_model_deg_120p")
    with pytest.raises(agreement.AgreementError, match="pm_model_deg_120p"):
        agreement.rows(tmp_path)


def test_garbled_figure_fails(tmp_path):
    every_run(tmp_path)
    log = tmp_path / "light" / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("= 101.0", "= 101.0x", 1))
    with pytest.raises(agreement.AgreementError, match="not a number"):
        agreement.rows(tmp_path)


def test_two_runs_of_a_corner_fail(tmp_path):
    every_run(tmp_path)
    write_run(tmp_path, "light", "tt", figures("light", 1.0, 1.0), "tt_cload_100p")
    with pytest.raises(agreement.AgreementError, match="2 run folders"):
        agreement.rows(tmp_path)


def test_command_line_reports_a_missing_folder(tmp_path, capsys):
    assert agreement.main(["--runs", str(tmp_path), "--out", str(tmp_path / "t.rst")]) == 1
    assert "run folders of model" in capsys.readouterr().err


def test_settling_table_keeps_its_sign(tmp_path):
    for corner in agreement.CORNERS:
        write_run(tmp_path, "light", corner, figures("light", 101.0, 100.0, (3.3, 3.0)))
        write_run(tmp_path, "heavy", corner, figures("heavy", 49.0, 50.0, (9.0, 10.0)))
    settle = agreement.settling(tmp_path)
    assert len(settle) == 10
    assert all(row[4] == pytest.approx(10.0) for row in settle if row[0] == "light")
    assert all(row[4] == pytest.approx(-10.0) for row in settle if row[0] == "heavy")
    out = tmp_path / "table.rst"
    agreement.write(out, agreement.rows(tmp_path), "test runs", settle)
    text = out.read_text()
    assert "+10.0%" in text and "-10.0%" in text and "3.30 us" in text


def test_missing_settling_fails(tmp_path):
    every_run(tmp_path)
    drop_figure(tmp_path / "heavy" / "spec" / "model_heavy" / "ss_cold" / "command.log",
                "settle_transistor_us")
    with pytest.raises(agreement.AgreementError, match="settle_transistor_us"):
        agreement.settling(tmp_path)
