#!/usr/bin/env python3
import sys

from adfbamp_sim.agreement import main

sys.exit(main())
