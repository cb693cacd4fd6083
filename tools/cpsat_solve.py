# CP-SAT solve of one model file
import argparse
import sys
from pathlib import Path

from google.protobuf import text_format

import ortools
from ortools.sat import cp_model_pb2, sat_parameters_pb2
from ortools.sat.python import cp_model

MODEL_SUFFIX = ".pb.txt"
PARAMETERS_SUFFIX = ".parameters.txt"
HEADER = "# CpSolverResponse written by tools/cpsat_solve.py with ortools "


def fail(message):
    print(f"cpsat_solve: error: {message}", file=sys.stderr)
    sys.exit(1)


def read_text(path, message):
    try:
        return text_format.Parse(path.read_text(), message)
    except (OSError, text_format.ParseError) as error:
        fail(f"cannot read {path}: {error}")


def main():
    parser = argparse.ArgumentParser(description="Solve a CpModelProto in text form with CP-SAT.")
    parser.add_argument("model", type=Path, help=f"model NAME{MODEL_SUFFIX}, beside its NAME{PARAMETERS_SUFFIX}")
    parser.add_argument("response", type=Path, help="CpSolverResponse in text form, written here")
    parser.add_argument("--pin", required=True, help="ortools version that the project pins")
    arguments = parser.parse_args()

    # refuse any other ortools release
    if ortools.__version__ != arguments.pin:
        print(f"cpsat_solve: error: ortools {ortools.__version__} is installed, but the project pins {arguments.pin}", file=sys.stderr)
        sys.exit(2)

    # read the model and its parameters
    if not arguments.model.name.endswith(MODEL_SUFFIX):
        fail(f"model file {arguments.model} does not end in {MODEL_SUFFIX}")
    parameters_path = arguments.model.with_name(arguments.model.name[: -len(MODEL_SUFFIX)] + PARAMETERS_SUFFIX)
    try:
        model_text = arguments.model.read_text()
    except OSError as error:
        fail(f"cannot read {arguments.model}: {error}")
    parameters = read_text(parameters_path, sat_parameters_pb2.SatParameters())

    # Hand the model text to CP-SAT's own C++ reader, which is as strict as the Python one and
    # about 25 times faster on a routing model of several megabytes.
    model = cp_model.CpModel()
    if not model.proto.parse_text_format(model_text):
        fail(f"cannot read {arguments.model}: CP-SAT's text reader refused it")
    solver = cp_model.CpSolver()
    if not solver.parameters.parse_text_format(text_format.MessageToString(parameters)):
        fail(f"CP-SAT did not take the parameters of {parameters_path}")

    # solve and write the response
    solver.solve(model)
    response = text_format.Parse(str(solver.response_proto), cp_model_pb2.CpSolverResponse())
    partial = arguments.response.with_name(arguments.response.name + ".partial")
    partial.write_text(HEADER + ortools.__version__ + "\n" + text_format.MessageToString(response))
    partial.replace(arguments.response)
    status = cp_model_pb2.CpSolverStatus.Name(response.status)
    print(f"cpsat_solve: {arguments.model.name} {status} in {response.deterministic_time:.6f} deterministic s")


main()
