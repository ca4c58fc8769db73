#!/usr/bin/env python3
# TLP bench: runs the pulsed I-V ladder at the corner and prints its figures.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from katydid.tlp import run_main  # noqa: E402

sys.exit(run_main())
