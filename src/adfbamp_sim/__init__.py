from pathlib import Path

# The package is installed editable, so this is the checkout that holds the cells,
# benches and model sources that it runs.
ROOT = Path(__file__).resolve().parents[2]
