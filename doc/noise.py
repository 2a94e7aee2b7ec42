#!/usr/bin/env python3
import sys
from pathlib import Path

# This checkout's own package first, whatever else the interpreter finds
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from adfbamp_sim.noise import main

sys.exit(main())
