#!/usr/bin/env python3
"""Print one TOML file as JSON."""

import json
import math
import sys
import tomllib


# JSON has no inf or nan, so those floats pass as their TOML text and fail as numbers in Tcl
def parse_float(text):
    value = float(text)
    return value if math.isfinite(value) else text


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: toml_json.py FILE")
    path = sys.argv[1]
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream, parse_float=parse_float)
    except OSError as error:
        sys.exit(f"{path}: {error.strerror}")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        sys.exit(f"{path}: {error}")
    json.dump(data, sys.stdout, default=lambda value: value.isoformat())
    print()


if __name__ == "__main__":
    main()
