# =============================================================================
# __main__.py  command line of the tuner
# =============================================================================

import sys

from ipctune.tune.tuner import main

if __name__ == "__main__":
    sys.exit(main())
