# Stub of tools/cpsat_solve.py that fails
import sys

print("stub failure", file=sys.stderr)
sys.exit(3)
