#!/usr/bin/env python3
"""Model input of the logic bench from a parameter file."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import model  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: model_input.py PARAMETER_FILE MODEL_INPUT", file=sys.stderr)
        return 2
    try:
        model.write_model_input(model.read_parameters(argv[1]), argv[2])
    except (model.ModelError, OSError) as err:
        print(f"model_input: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
