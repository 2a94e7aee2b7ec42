#!/usr/bin/env python3
import sys

from adfbamp_sim.measure import main

sys.exit(main())
