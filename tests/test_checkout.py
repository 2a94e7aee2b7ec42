import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def copy_checkout(destination):
    shutil.copytree(ROOT, destination,
                    ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    return destination


def test_bench_in_copy_uses_its_own_measurement(tmp_path):
    # The copy's offset measurement adds 500 mV. A bench that imported the
    # original checkout's package would print the buffer's own offset, well under 10 mV.
    copy = copy_checkout(tmp_path / "copy")
    source = copy / "src" / "adfbamp_sim" / "measure.py"
    text = source.read_text()
    original = 'figures = [(f"{name}_mv", float(data[column][0]) * 1e3) for name, column in columns]'
    assert original in text
    source.write_text(text.replace(original, original.replace("* 1e3)", "* 1e3 + 500)")))
    run = subprocess.run(
        ["signoff", "sim", "signoff/adfbamp.toml", "offset", "--corner", "tt", "--schematic",
         "--at", "vin=0.9", "--samples", "0", "--out", str(tmp_path / "run")],
        cwd=copy, capture_output=True, text=True, timeout=300)
    found = re.search(r"offset_mv=(-?[0-9.]+)", run.stdout)
    assert found, run.stdout + run.stderr
    assert 490 < float(found.group(1)) < 510


def test_bench_started_in_another_checkout_fails(tmp_path):
    copy = copy_checkout(tmp_path / "copy")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(copy / "benches" / "measure.py"), "offset", "--op"],
                         cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "but the bench was started in" in run.stderr


def test_scripts_put_their_own_checkout_first(tmp_path):
    copy = copy_checkout(tmp_path / "copy")
    probe = copy / "benches" / "probe.py"
    lines = (copy / "benches" / "measure.py").read_text().splitlines()
    keep = [line for line in lines if not line.startswith(("from adfbamp_sim", "sys.exit"))]
    probe.write_text("\n".join(keep + ["import adfbamp_sim", "print(adfbamp_sim.ROOT)"]) + "\n")
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    environment.pop("SIGNOFF_DIR", None)
    run = subprocess.run([sys.executable, str(probe)], cwd=tmp_path, env=environment,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert Path(run.stdout.strip()) == copy.resolve()
