"""Shared part of the random-size sweeps: layouts, netlists and a scratch configuration, then DRC and LVS."""

import subprocess
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent


def out_folder(parser, path):
    out = (ROOT / path).resolve()
    if ROOT / "build" not in out.parents:
        parser.error(f"--out must lie under {ROOT / 'build'}")
    return out


def configuration(out, names, drawn, library, ports, script):
    relative = out.relative_to(ROOT)
    lines = [
        f"# written by {script}, {drawn}",
        'include = "signoff/prim_sky130.limits.toml"',
        f'name = "{library}"',
        "",
        "[library]",
        "cells = [" + ", ".join(f'"{name}"' for name in names) + "]",
        f'layout = "{relative}/gds/{{cell}}.gds"',
        f'schematic = "{relative}/netlist/{{cell}}.spice"',
    ]
    for name in names:
        lines += ["", "[[cell]]", f'name = "{name}"', f'ports = "{ports}"']
    return "\n".join(lines) + "\n"


def sign_off(out, sizes, summary, draw, schematic, describe, library, ports, script, signoff):
    """Draws every size with draw(layout, name, size), writes schematic(name, size), and runs DRC and LVS on them."""
    for folder in ("gds", "netlist"):
        (out / folder).mkdir(parents=True, exist_ok=True)
        for stale in (out / folder).iterdir():
            stale.unlink()
    for name, size in sizes.items():
        print(f"{name}: {describe(size)}")
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout, name, size)
        layout.write(str(out / "gds" / f"{name}.gds"))
        (out / "netlist" / f"{name}.spice").write_text(schematic(name, size))
    config = out / "sweep.toml"
    config.write_text(configuration(out, list(sizes), summary, library, ports, script))

    command = [signoff, "run", str(config.relative_to(ROOT)), "--only", "drc,lvs"]
    print(" ".join(command), flush=True)
    return subprocess.run(command, cwd=ROOT).returncode
