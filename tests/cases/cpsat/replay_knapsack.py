# Stub of tools/cpsat_solve.py that replays the knapsack response
import shutil
import sys
from pathlib import Path

shutil.copyfile(Path(__file__).parents[2] / "fixtures/cpsat/knapsack.response.txt", sys.argv[2])
