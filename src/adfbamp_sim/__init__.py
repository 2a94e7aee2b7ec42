import os
from pathlib import Path

# One thread a process, as the benches run one ngspice and one measurement per
# core: set before numpy is first imported, so that OpenBLAS starts no pool of
# threads that would only spin beside the others.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

# The package is installed editable, so this is the checkout that holds the cells,
# benches and model sources that it runs.
ROOT = Path(__file__).resolve().parents[2]
