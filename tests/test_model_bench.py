import pytest

from adfbamp_sim import ROOT, model_bench
from adfbamp_sim.model_bench import BenchError, bench_deck, source_resistance


def deck(tmp_path, text):
    path = tmp_path / "bench.sp"
    path.write_text(text)
    return path


DECK = """title line
.include $ROOT/cells/adfbamp.spice
.param heavy=0 cload=120p
xdut vdd 0 inp out out heavy adfbamp
.include $ROOT/benches/nodeset.spice
.end
"""


def test_cells_replaced_and_other_includes_rooted(tmp_path):
    text = bench_deck(deck(tmp_path, DECK), "/h/header.spice", "/n/cells.spice", {"adfbamp": {}, "adfbamp_core": {}},
                      1, 1e-9)
    lines = text.splitlines()
    assert lines[:3] == ["title line", ".include /h/header.spice", ".include /n/cells.spice"]
    assert f".include {ROOT.as_posix()}/benches/nodeset.spice" in lines
    assert ".param heavy=1 cload=1e-09" in lines
    assert "$ROOT" not in text.upper()
    assert not any("cells/adfbamp.spice" in line for line in lines)


def test_the_project_decks_keep_no_root(tmp_path):
    for path in (model_bench.LOOP_DECK, model_bench.STEP_DECK):
        text = bench_deck(path, "/h/header.spice", "/n/cells.spice", {"adfbamp": {}, "adfbamp_core": {}}, 0, 1e-10)
        assert "$ROOT" not in text.upper()


def test_deck_without_a_project_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="includes no project cell"):
        bench_deck(deck(tmp_path, DECK.replace(".include $ROOT/cells/adfbamp.spice\n", "")), "h", "n", {}, 0, 1e-10)


def test_root_outside_an_include_fails(tmp_path):
    with pytest.raises(BenchError, match="outside an include"):
        bench_deck(deck(tmp_path, DECK + ".param where=$ROOT/x\n"), "h", "n", {}, 0, 1e-10)


def test_deck_without_its_range_line_fails(tmp_path):
    with pytest.raises(BenchError, match="heavy="):
        bench_deck(deck(tmp_path, DECK.replace(".param heavy=0 cload=120p\n", "")), "h", "n", {}, 0, 1e-10)


def test_other_parameters_of_the_range_line_are_kept(tmp_path):
    text = bench_deck(deck(tmp_path, DECK.replace("cload=120p", "cload=120p ipush=-20u")), "h", "n",
                      {}, 0, 1e-10)
    assert ".param heavy=0 cload=1e-10 ipush=-20u" in text.splitlines()


def test_source_resistance_of_the_step_deck():
    assert source_resistance(model_bench.STEP_DECK) == 10e3


@pytest.mark.parametrize("lines", ["", "rsrc src inp 10k\nrtwo src inp 20k\n", "rsrc src inp 0\n"],
                         ids=["none", "two", "zero"])
def test_source_resistance_missing_twice_or_zero_fails(tmp_path, lines):
    with pytest.raises(BenchError, match="resistors from src to inp|must be positive"):
        source_resistance(deck(tmp_path, DECK + lines))
