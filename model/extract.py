#!/usr/bin/env python3
import sys

from adfbamp_sim.extract import main

sys.exit(main())
