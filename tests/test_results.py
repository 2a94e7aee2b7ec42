from pathlib import Path

import pytest

from adfbamp_sim import results

CASES = Path(__file__).resolve().parent / "cases" / "results"
CONFIG = CASES / "signoff" / "case.toml"
TABLE = CASES / "table.md"


def document(tmp_path, body="before\n" + results.START + "\nstale text\n" + results.END + "\nafter\n"):
    path = tmp_path / "README.md"
    path.write_text(body)
    return path


def written(tmp_path, table=TABLE):
    path = document(tmp_path)
    results.replace(path, results.markdown(results.tables(CONFIG, table), "run Z at commit 0000000"))
    return path.read_text()


def section(text, title):
    return text.split(title)[1].split(":\n")[0]


def test_rows_land_in_their_groups_with_their_figures(tmp_path):
    text = written(tmp_path)
    assert text.startswith("before\n") and text.endswith("after\n") and "stale text" not in text
    assert "Every figure below comes from run Z at commit 0000000." in text
    light = section(text, "Light range, heavy low:")
    heavy = section(text, "Heavy range, heavy high:")
    project = text.split("Rows of the project, both ranges:")[1]
    assert "| Open-loop gain | gain | at least 90 | 107.3 dB | ff_hot cload=100p | met |" in light
    assert "| Input noise at 1 kHz | noise | at most 150 | 359.2 nV/rtHz | ss_hot | missed (stretch) |" in light
    assert "heavy_gain" not in light and "hold_quiet" not in light
    assert "| Open-loop gain, heavy range | heavy_gain | at least 90 | 107.2 dB |" in heavy
    assert "| Output peak-to-peak with inp held | hold_quiet | at most 10 | 0.264 mV |" in project


def test_rows_follow_the_configuration_not_the_table(tmp_path):
    text = written(tmp_path)
    assert text.index("| gain |") < text.index("| noise |")


def test_a_row_without_a_figure_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("\n".join(line for line in TABLE.read_text().splitlines()
                               if not line.startswith("| Open-loop gain |")) + "\n")
    with pytest.raises(results.ResultsError, match=r"no figure for \['gain'\]"):
        written(tmp_path, table)


def test_a_row_the_configuration_lacks_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(TABLE.read_text() + "| Something else | at most 1 | 2 | V | tt | 2 | 2 | missed |\n")
    with pytest.raises(results.ResultsError, match="does not hold"):
        written(tmp_path, table)


def test_a_garbled_line_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(TABLE.read_text() + "| Open-loop gain | at least 90 | 107.3\n")
    with pytest.raises(results.ResultsError, match="cannot read"):
        written(tmp_path, table)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="no table"):
        written(tmp_path, tmp_path / "absent.md")


def test_a_document_without_markers_fails(tmp_path):
    path = document(tmp_path, "no markers here\n")
    with pytest.raises(results.ResultsError, match="markers"):
        results.replace(path, results.markdown(results.tables(CONFIG, TABLE), "run Z"))


def test_the_datasheet_gets_the_same_rows_as_list_tables(tmp_path):
    start, end = results.MARKERS["rst"]
    path = document(tmp_path, "Results\n-------\n\n" + start + "\nstale text\n" + end + "\n")
    results.replace(path, results.restructured(results.tables(CONFIG, TABLE), "run Z"), "rst")
    text = path.read_text()
    assert "stale text" not in text and text.count(".. list-table::") == 3
    assert "   * - Open-loop gain\n     - gain\n     - at least 90\n     - 107.3 dB\n" in text
    assert "     - missed (stretch)\n" in text


def test_a_stretch_row_is_marked_once(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(TABLE.read_text().replace("| 293.1 | 359.2 | missed |", "| 293.1 | 359.2 | missed (stretch) |"))
    assert "missed (stretch) |" in written(tmp_path, table)
    assert "(stretch) (stretch)" not in written(tmp_path, table)
