import math
from pathlib import Path

import pytest

from adfbamp_sim import spread
from adfbamp_sim.spread import SpreadError

CASES = Path(__file__).resolve().parent / "cases"
POST = (CASES / "spread_post.log").read_text()
DECK = (CASES / "spread_run.sp").read_text()
LIGHT, HEAVY = (where for *_, where in spread.RANGES)


def write_samples(runs, where, values, seeds=None):
    folder = runs / "spec" / "supply_mc"
    for number, value in enumerate(values, 1):
        sample = folder / f"{where}_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "post.log").write_text(POST.replace("idd_ua = 43.3291", f"idd_ua = {value!r}"))
        chosen = number if seeds is None else seeds[number - 1]
        (sample / "run.sp").write_text(DECK.replace(".option seed=1 ", f".option seed={chosen} "))
    return folder


def ramp(count=100):
    """40.1 to 50.0 uA in steps of 0.1 uA, shuffled so that seed and size do not follow."""
    values = [40 + 0.1 * number for number in range(1, count + 1)]
    return values[37:] + values[:37][::-1]


# STATISTICS

def test_known_spread_of_100_seeds(tmp_path):
    write_samples(tmp_path, LIGHT, ramp())
    found = spread.spread(spread.samples(tmp_path, LIGHT, 100))
    # the sample sigma of n evenly spaced values is their spacing times sqrt(n (n + 1) / 12)
    sigma = 0.1 * math.sqrt(100 * 101 / 12)
    assert found.count == 100
    assert found.mean == pytest.approx(45.05, rel=1e-12)
    assert found.sigma == pytest.approx(sigma, rel=1e-9)
    assert found.mean_3sigma == pytest.approx(45.05 + 3 * sigma, rel=1e-9)
    # the population sigma lies 0.5% below and would read 53.710 uA
    assert found.mean_3sigma == pytest.approx(53.7534, abs=1e-3)
    assert (found.largest, found.largest_seed) == (pytest.approx(50.0), 63)


@pytest.mark.parametrize("values, seed", [([44.0, 45.5, 47.25], 3), ([47.25, 45.5, 44.0], 1)],
                         ids=["rising", "falling"])
def test_largest_in_either_order(tmp_path, values, seed):
    write_samples(tmp_path, HEAVY, values)
    found = spread.spread(spread.samples(tmp_path, HEAVY, 3))
    assert (found.largest, found.largest_seed) == (47.25, seed)
    assert found.mean == pytest.approx(136.75 / 3)


def test_largest_names_the_deck_seed(tmp_path):
    write_samples(tmp_path, LIGHT, [44.0, 47.0, 45.0], seeds=[11, 12, 13])
    assert spread.spread(spread.samples(tmp_path, LIGHT, 3)).largest_seed == 12


def test_one_sample_has_no_sigma():
    with pytest.raises(SpreadError, match="no standard deviation"):
        spread.spread([(1, 45.0)])


# RUN FOLDERS

def test_missing_log_fails(tmp_path):
    folder = write_samples(tmp_path, LIGHT, ramp())
    (folder / f"{LIGHT}_sample_37" / "post.log").unlink()
    with pytest.raises(SpreadError, match="no log .*sample_37"):
        spread.samples(tmp_path, LIGHT, 100)


def test_missing_deck_fails(tmp_path):
    folder = write_samples(tmp_path, LIGHT, ramp(3))
    (folder / f"{LIGHT}_sample_2" / "run.sp").unlink()
    with pytest.raises(SpreadError, match="no deck"):
        spread.samples(tmp_path, LIGHT, 3)


@pytest.mark.parametrize("line", ["idd_ua = 4x.5", "idd_ua = nan", "idd_ua = ", ""],
                         ids=["garbled", "nan", "empty", "absent"])
def test_garbled_figure_fails(tmp_path, line):
    folder = write_samples(tmp_path, LIGHT, ramp(5))
    log = folder / f"{LIGHT}_sample_4" / "post.log"
    log.write_text(log.read_text().replace(f"idd_ua = {ramp(5)[3]!r}", line))
    with pytest.raises(SpreadError, match="sample_4"):
        spread.samples(tmp_path, LIGHT, 5)


def test_repeated_figure_fails(tmp_path):
    folder = write_samples(tmp_path, LIGHT, ramp(3))
    log = folder / f"{LIGHT}_sample_1" / "post.log"
    log.write_text(log.read_text() + "idd_ua = 1.0\n")
    with pytest.raises(SpreadError, match="2 lines of idd_ua"):
        spread.samples(tmp_path, LIGHT, 3)


def test_fewer_samples_than_expected_fail(tmp_path):
    write_samples(tmp_path, LIGHT, ramp(99))
    with pytest.raises(SpreadError, match="99 of 100 samples.*none numbered 100"):
        spread.samples(tmp_path, LIGHT, 100)


def test_more_samples_than_expected_fail(tmp_path):
    write_samples(tmp_path, LIGHT, ramp(101))
    with pytest.raises(SpreadError, match="past 100"):
        spread.samples(tmp_path, LIGHT, 100)


def test_repeated_seed_fails(tmp_path):
    write_samples(tmp_path, LIGHT, ramp(4), seeds=[1, 2, 2, 4])
    with pytest.raises(SpreadError, match="repeat"):
        spread.samples(tmp_path, LIGHT, 4)


def test_ranges_keep_apart(tmp_path):
    write_samples(tmp_path, LIGHT, ramp(4))
    with pytest.raises(SpreadError, match="0 of 4 samples"):
        spread.samples(tmp_path, HEAVY, 4)


# COMMAND LINE

def test_record_of_both_ranges(tmp_path, capsys):
    runs = tmp_path / "runs"
    write_samples(runs, LIGHT, [45.0 + 0.1 * (number % 5) for number in range(100)])
    write_samples(runs, HEAVY, ramp())
    out = tmp_path / "supply_seeds.txt"
    source = "make supply-seeds (signoff sim supply_mc --samples 100)"
    assert spread.main(["--runs", str(runs), "--out", str(out), "--source", source]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == f"generated by {source}"
    light = next(line for line in lines if line.startswith("light")).split()
    heavy = next(line for line in lines if line.startswith("heavy")).split()
    assert light[3:5] == ["supply_spread", "100"] and light[-1] == "pass"
    assert heavy[3:5] == ["supply_spread_heavy", "100"] and heavy[-1] == "fail"
    assert heavy[-4:-1] == ["53.753", "50.000", "63"]
    assert "generated by" in capsys.readouterr().out


def test_record_with_a_range_missing_fails(tmp_path, capsys):
    write_samples(tmp_path, LIGHT, ramp())
    out = tmp_path / "supply_seeds.txt"
    assert spread.main(["--runs", str(tmp_path), "--out", str(out)]) == 1
    assert "tt_cload_1n_heavy_1: 0 of 100 samples" in capsys.readouterr().err
    assert not out.exists()


def test_record_of_a_missing_run_folder_fails(tmp_path, capsys):
    out = tmp_path / "supply_seeds.txt"
    assert spread.main(["--runs", str(tmp_path / "none"), "--out", str(out)]) == 1
    assert "no run folder" in capsys.readouterr().err
    assert not out.exists()
