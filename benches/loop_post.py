"""Phase margins of the loop bench, after each run."""

import sys

from cesura.measure.loop import main

sys.exit(main())
