#!/usr/bin/env python3
# Kit devices of the given netlists against the kit's qualified ranges.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from katydid.ranges import main  # noqa: E402

sys.exit(main(sys.argv))
