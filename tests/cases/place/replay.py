# Stub of tools/cpsat_solve.py that replays captured placement responses
#
# A call TAG-place-OBJECTIVE takes tests/cases/place/TAG-place-OBJECTIVE.response.txt, an edited
# copy, when there is one, and otherwise the captured tests/fixtures/place/inv-place-OBJECTIVE or
# TAG-place-OBJECTIVE response. A call without a response writes nothing. A model that differs from
# its committed copy in tests/cases/place exits with code 3, so the captures are rewritten with it.
import shutil
import sys
from pathlib import Path

cases = Path(__file__).parent
fixtures = cases.parents[1] / "fixtures/place"
model = Path(sys.argv[1])
stem = model.name[: -len(".pb.txt")]
tag, _, objective = stem.partition("-place-")

committed = cases / f"{stem}.pb.txt"
if committed.exists() and committed.read_text() != model.read_text():
    print(f"replay: {model.name} differs from {committed}", file=sys.stderr)
    sys.exit(3)

for source in [cases / f"{stem}.response.txt", fixtures / f"{stem}.response.txt", fixtures / f"inv-place-{objective}.response.txt"]:
    if tag != "silent" and source.exists():
        shutil.copyfile(source, sys.argv[2])
        break
