"""Signs off bank unit sizes drawn at random over the generator's range, in a scratch configuration."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import sweep  # noqa: E402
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
    out = sweep.out_folder(parser, args.out)

    drawn, refused = bank.random_sizes(kit, args.count, args.seed)
    sizes = {f"sweep_{index:03d}": size for index, size in enumerate(drawn)}
    summary = f"seed {args.seed}: {args.count} sizes drawn, {refused} draws refused by check_unit()"
    print(summary)

    def draw(layout, name, size):
        bank.build(kit, layout, out / "magic" / name, name=name, **size)

    return sweep.sign_off(out, sizes, summary, draw, lambda name, size: schematic(kit, name, size), describe,
                          "bank_sweep", PORTS, "scripts/sweep_bank.py", args.signoff)


if __name__ == "__main__":
    sys.exit(main())
