import os
from pathlib import Path

# One thread a process, as the benches run one ngspice and one measurement per
# core: set before numpy is first imported, so that OpenBLAS starts no pool of
# threads that would only spin beside the others.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

# The checkout that holds this package, whose cells, benches and model sources it runs
ROOT = Path(__file__).resolve().parents[2]

# signoff starts every bench in the project's root. A bench that imported another
# checkout's package would measure with files that its own run does not hold.
if "SIGNOFF_DIR" in os.environ and Path.cwd().resolve() != ROOT:
    raise ImportError(f"adfbamp_sim from {ROOT}, but the bench was started in {Path.cwd().resolve()}")
