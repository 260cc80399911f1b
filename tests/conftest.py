# ==============================================================================
# conftest.py : import path for the ermis package
# ==============================================================================

import os
import sys

# Put the checkout ahead of site-packages so that a bare `pytest` run tests
# this tree and not an installed copy.
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
