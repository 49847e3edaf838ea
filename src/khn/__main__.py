"""Command line of the khn package."""

import sys

from khn import main

sys.exit(main())
