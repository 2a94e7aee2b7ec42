#!/usr/bin/env python3
import sys

from adfbamp_sim.verilator import main

sys.exit(main())
