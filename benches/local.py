#!/usr/bin/env python3
import sys

from adfbamp_sim.local import main

sys.exit(main())
