#!/usr/bin/env python3
import sys

from adfbamp_sim.records import main

sys.exit(main())
