#!/usr/bin/env python3
"""Write an ngspice header for one corner of signoff/revel_duty.limits.toml, for runs outside signoff."""
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = "/opt/pdk/asap7/models/ngspice/7nm_{}.pm"


def header(corner_name, overrides=None):
    limits = tomllib.loads((ROOT / "signoff" / "revel_duty.limits.toml").read_text())
    corners = {c["name"]: c for c in limits["corner"]}
    if corner_name not in corners:
        raise SystemExit(f"header: no corner {corner_name!r} (have {', '.join(corners)})")
    corner = corners[corner_name]
    params = dict(corner["params"])
    params.update(overrides or {})
    lines = [f"* {corner_name}", f".include {MODELS.format(corner['process'].upper())}",
             f".temp {params.pop('temp', corner['temp'])}", f".param vdd={params.pop('vdd', corner['vdd'])}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def main(argv):
    if not argv:
        raise SystemExit("usage: header.py CORNER [name=value ...]")
    overrides = dict(item.split("=", 1) for item in argv[1:])
    sys.stdout.write(header(argv[0], overrides))


if __name__ == "__main__":
    main(sys.argv[1:])
