#!/usr/bin/env python3
# ==============================================================================
# loop.py : whole transistor loop locking at 7.0 GHz
# ==============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())

from ermis import loop, spice

try:
    loop.main()
except (spice.SpiceError, ValueError, KeyError) as error:
    sys.exit(f"loop: {error}")
