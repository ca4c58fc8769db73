import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
for folder in ("python", "layout", os.path.join("tests", "cases")):
    sys.path.insert(0, os.path.join(ROOT, folder))
