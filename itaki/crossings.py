"""Scratch configuration with the crossing corners, for `make crossings`."""

import argparse
import sys
import tomllib
from pathlib import Path

# name: (locked corner it starts from, what changes)
CROSSINGS = {
    "ss_1v98_m40": ("ss_1v62_m40", {"vdd": 1.98}),
    "ff_1v62_125": ("ff_1v98_125", {"vdd": 1.62}),
    "ss_1v62_m40_rclow": ("ss_1v62_m40", {"res": "low", "cap": "low"}),
    "ff_1v98_125_rchigh": ("ff_1v98_125", {"res": "high", "cap": "high"}),
}

KEYS = ("process", "vdd", "temp", "res", "cap")


class CrossingError(Exception):
    pass


def locked_corners(config_path):
    """Corners of the limits file that the configuration includes, by name."""
    config_path = Path(config_path)
    try:
        config = tomllib.loads(config_path.read_text())
        include = config["include"]
        limits = tomllib.loads(Path(include).read_text())
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read the corners of {config_path}: {error}") from error
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    missing = sorted({start for start, _ in CROSSINGS.values()} - set(corners))
    if missing:
        raise CrossingError(f"{include} has no corner {', '.join(missing)}")
    return corners


def value_text(value):
    if isinstance(value, bool) or not isinstance(value, (str, int, float)):
        raise CrossingError(f"cannot write {value!r}")
    return f'"{value}"' if isinstance(value, str) else repr(value)


def corner_tables(corners):
    """TOML text of the crossing corners, each with its starting corner's parameters."""
    lines = []
    for name, (start, changes) in CROSSINGS.items():
        corner = {key: corners[start][key] for key in KEYS if key in corners[start]}
        corner.update(changes)
        lines += ["", "[[corner]]", f'name = "{name}"']
        lines += [f"{key} = {value_text(corner[key])}" for key in KEYS if key in corner]
        params = corners[start].get("params", {})
        lines.append("params = { " + ", ".join(f"{key} = {value_text(value)}" for key, value in params.items()) + " }")
    return "\n".join(lines) + "\n"


def write(config_path, output_path):
    """The configuration as it is, with the crossing corners added."""
    text = Path(config_path).read_text()
    text = text.rstrip("\n") + "\n\n# crossing corners, added for make crossings\n" + corner_tables(locked_corners(config_path))
    try:
        tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"written configuration does not parse: {error}") from error
    Path(output_path).parent.mkdir(parents=True, exist_ok=True)
    Path(output_path).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.config, arguments.output)
    except (OSError, CrossingError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(" ".join(CROSSINGS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
