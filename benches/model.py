#!/usr/bin/env python3
import sys

from adfbamp_sim.model_bench import main

sys.exit(main())
