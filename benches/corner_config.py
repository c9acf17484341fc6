#!/usr/bin/env python3

import argparse
import json
import sys
import tomllib
from pathlib import Path

# Arrays of tables that are carried over after filtering, and those left out
FILTERED = ("corner", "bench", "spec")
DROPPED = ("fault",)


def load(path):
    """A configuration with its included files merged in, included entries first."""
    config = tomllib.loads(Path(path).read_text())
    included = config.pop("include", [])
    merged = {}
    for other in [included] if isinstance(included, str) else included:
        merge(merged, load(other), other)
    return merge(merged, config, path)


def is_tables(value):
    return isinstance(value, list) and all(isinstance(entry, dict) for entry in value)


def merge(into, other, source):
    for key, value in other.items():
        if key not in into:
            into[key] = value
        elif isinstance(value, dict) and isinstance(into[key], dict):
            merge(into[key], value, source)
        elif is_tables(value) and is_tables(into[key]):
            into[key] = into[key] + value
        elif value != into[key]:
            raise ValueError(f"{source}: {key} is already set by an included file")
    return into


def at_corner(config, name, corner, benches):
    """The configuration cut down to one corner and the named benches.

    Rows with samples or with corners that leave this one out are dropped,
    and so are the faults, since they rerun rows at every corner.
    """
    corners = [entry for entry in config.get("corner", []) if entry.get("name") == corner]
    if not corners:
        raise ValueError(f"no corner {corner}")
    known = {entry.get("name") for entry in config.get("bench", [])}
    if missing := [bench for bench in benches if bench not in known]:
        raise ValueError(f"no bench {', '.join(missing)}")

    rows = [row for row in config.get("spec", [])
            if row.get("figure", "").split(".")[0] in benches
            and not row.get("samples")
            and corner in row.get("corners", [corner])]
    if not rows:
        raise ValueError(f"no row of {', '.join(benches)} runs at {corner}")

    result = {key: value for key, value in config.items() if key not in FILTERED + DROPPED}
    result["name"] = name
    result["corner"] = corners
    result["bench"] = [entry for entry in config["bench"] if entry["name"] in benches]
    result["spec"] = rows
    return result


# TOML OUTPUT

def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, (int, float)):
        return repr(item)
    if isinstance(item, str):
        return json.dumps(item)
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
    raise TypeError(f"no TOML form for {item!r}")


def dump(config):
    lines = [f"{key} = {value(item)}" for key, item in config.items()
             if not isinstance(item, dict) and not is_tables(item)]
    for key, table in config.items():
        if isinstance(table, dict):
            lines += ["", f"[{key}]"] + [f"{entry} = {value(item)}" for entry, item in table.items()]
    for key, tables in config.items():
        if is_tables(tables):
            for table in tables:
                lines += ["", f"[[{key}]]"] + [f"{entry} = {value(item)}" for entry, item in table.items()]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="corner_config.py")
    parser.add_argument("config")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--bench", nargs="+", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv[1:])

    # The name stays the source's, so that signoff/pending applies to the rows.
    try:
        config = load(args.config)
        text = dump(at_corner(config, config.get("name", Path(args.config).stem), args.corner, args.bench))
        tomllib.loads(text)
    except (OSError, ValueError, TypeError) as error:
        print(f"corner_config: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
