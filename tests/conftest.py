# ----------------------------------------------------------------------------
# conftest.py: benches/ on the tests' import path
# ----------------------------------------------------------------------------
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
