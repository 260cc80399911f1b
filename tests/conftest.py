# ==============================================================================
# conftest.py : import path for the ermis package
# ==============================================================================

import os
import sys

# Put the checkout ahead of site-packages so that a bare `pytest` run tests
# this tree and not an installed copy.
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

# Unit tests run ngspice afresh: the run cache (ermis.runcache) is off unless a
# test turns it on in a folder of its own.
os.environ["ERMIS_RUN_CACHE"] = "off"
