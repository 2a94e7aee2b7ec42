#!/usr/bin/env python3
import sys

from adfbamp_sim.plots import main

sys.exit(main())
