#!/usr/bin/env python3
# Bench post-processing: prints the figures of one bench's run folder.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from katydid.benches import main  # noqa: E402

sys.exit(main(sys.argv))
