"""Signs off bank unit sizes drawn at random over the generator's range, in a scratch configuration."""

import argparse
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mostrix.cells import bank, mim_cap  # noqa: E402
from mostrix.kits import get_kit  # noqa: E402

PORTS = " ".join(bank.PORTS)


def schematic(kit, name, size):
    """The netlist that xschem writes of a bank unit schematic."""
    side = mim_cap.square_side(kit, size["capacitance"] * size["weight"])
    finger, count = bank.switch_fingers(size["w"], size["fingers"], size["weight"])
    return "\n".join([
        "** written by scripts/sweep_bank.py",
        f".subckt {name} {PORTS}",
        "*.PININFO t:B g:I vb:B vss:B",
        f"XC1 t x sky130_fd_pr__cap_mim_m3_1 W={side:g} L={side:g} m=1",
        f"XM1 x g vss vss sky130_fd_pr__nfet_01v8 L={bank.SWITCH_L:g} W={round(finger * count, 6):g} nf={count} m=1",
        f"XR1 mid x vss sky130_fd_pr__res_xhigh_po_0p35 L={bank.BIAS['length']:g} mult=1 m=1",
        f"XR2 vb mid vss sky130_fd_pr__res_xhigh_po_0p35 L={bank.BIAS['length']:g} mult=1 m=1",
        ".ends",
        "",
    ])


def configuration(out, names, drawn):
    relative = out.relative_to(ROOT)
    lines = [
        f"# written by scripts/sweep_bank.py, {drawn}",
        'include = "signoff/prim_sky130.limits.toml"',
        'name = "bank_sweep"',
        "",
        "[library]",
        "cells = [" + ", ".join(f'"{name}"' for name in names) + "]",
        f'layout = "{relative}/gds/{{cell}}.gds"',
        f'schematic = "{relative}/netlist/{{cell}}.spice"',
    ]
    for name in names:
        lines += ["", "[[cell]]", f'name = "{name}"', f'ports = "{PORTS}"']
    return "\n".join(lines) + "\n"


def describe(size):
    finger, count = bank.switch_fingers(size["w"], size["fingers"], size["weight"])
    return (f"{size['capacitance']:g} fF x {size['weight']}, w {size['w']:g} x {size['fingers']}, "
            f"drawn {count} fingers of {finger:g} um")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/sweep_bank.py")
    parser.add_argument("--count", type=int, default=30)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", default="build/sweep_bank")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)

    kit = get_kit("sky130")
    out = (ROOT / args.out).resolve()
    if ROOT / "build" not in out.parents:
        parser.error(f"--out must lie under {ROOT / 'build'}")

    drawn, refused = bank.random_sizes(kit, args.count, args.seed)
    sizes = {f"sweep_{index:03d}": size for index, size in enumerate(drawn)}
    summary = f"seed {args.seed}: {args.count} sizes drawn, {refused} draws refused by check_unit()"
    print(summary)

    # layouts, netlists and the configuration
    for folder in ("gds", "netlist"):
        (out / folder).mkdir(parents=True, exist_ok=True)
        for stale in (out / folder).iterdir():
            stale.unlink()
    for name, size in sizes.items():
        print(f"{name}: {describe(size)}")
        layout = db.Layout()
        layout.dbu = 0.001
        bank.build(kit, layout, out / "magic" / name, name=name, **size)
        layout.write(str(out / "gds" / f"{name}.gds"))
        (out / "netlist" / f"{name}.spice").write_text(schematic(kit, name, size))
    config = out / "sweep.toml"
    config.write_text(configuration(out, list(sizes), summary))

    command = [args.signoff, "run", str(config.relative_to(ROOT)), "--only", "drc,lvs"]
    print(" ".join(command), flush=True)
    return subprocess.run(command, cwd=ROOT).returncode


if __name__ == "__main__":
    sys.exit(main())
