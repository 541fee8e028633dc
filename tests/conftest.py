# Puts the model package (model/lewvane) on the path for the tests.
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
