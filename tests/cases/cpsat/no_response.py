# Stub of tools/cpsat_solve.py that writes no response
print("cpsat_solve: stub that writes nothing")
