"""Command line of ditlay"""

import sys

from .build import main

sys.exit(main())
