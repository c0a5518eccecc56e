"""Signs off transformer sizes drawn at random over the generator's range, in a scratch configuration."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import sweep  # noqa: E402
from mostrix.cells import transformer  # noqa: E402
from mostrix.kits import get_kit  # noqa: E402

# Fixed sizes drawn with the random ones. The first two put the centre tap's met5 of the
# first generator 1.0 and 0.93 um from ring 0, and the third overlapped it. The narrow ones
# hold the tap's landing at its least met5 area. The side ones bring the leads out on one
# side at the block's sizes and at both ends of the widths.
NAMED_SIZES = {
    "sweep_lead31": {
        "outer": 400.0, "gap": 10.0, "lead": 31.0,
        "primary": {"turns": 4, "width": 6.0, "spacing": 3.0},
        "secondary": {"turns": 4, "width": 20.0, "spacing": 3.0},
    },
    "sweep_outer371": {
        "outer": 371.7, "gap": 12.005, "lead": 9.825,
        "primary": {"turns": 2, "width": 2.84, "spacing": 3.07},
        "secondary": {"turns": 4, "width": 5.93, "spacing": 2.42},
    },
    "sweep_lead23": {
        "outer": 400.0, "gap": 10.0, "lead": 23.6,
        "primary": {"turns": 4, "width": 6.0, "spacing": 3.0},
        "secondary": {"turns": 4, "width": 20.0, "spacing": 3.0},
    },
    "sweep_narrow3": {
        "outer": 80.0, "gap": 2.4, "lead": 6.8,
        "primary": {"turns": 3, "width": 1.6, "spacing": 1.6},
        "secondary": {"turns": 3, "width": 1.6, "spacing": 1.6},
    },
    "sweep_narrow4": {
        "outer": 80.0, "gap": 2.4, "lead": 6.8,
        "primary": {"turns": 4, "width": 1.6, "spacing": 1.6},
        "secondary": {"turns": 4, "width": 1.6, "spacing": 1.6},
    },
}
for _name, _base in (("lead31", "sweep_lead31"), ("narrow3", "sweep_narrow3"), ("narrow4", "sweep_narrow4")):
    NAMED_SIZES[f"sweep_side_{_name}"] = {**NAMED_SIZES[_base], "leads": "one_side"}
for _cell in ("transformer_lo", "transformer_buf"):
    NAMED_SIZES[f"sweep_side_{_cell.split('_')[1]}"] = dict(transformer.SIGNED_OFF[_cell])

PORTS = " ".join(transformer.PORTS)


def schematic(name, size):
    """The netlist that xschem writes of a transformer schematic: four markers between the six ports."""
    primary, secondary = size["primary"]["width"], size["secondary"]["width"]
    marker = f"{transformer.MARKER:g}"
    return "\n".join([
        "** written by scripts/sweep_transformer.py",
        f".subckt {name} {PORTS}",
        "*.PININFO " + " ".join(f"{port}:B" for port in transformer.PORTS),
        f"R1 pct p1 sky130_fd_pr__res_generic_m5 W={primary:g} L={marker} m=1",
        f"R2 p2 pct sky130_fd_pr__res_generic_m5 W={primary:g} L={marker} m=1",
        f"R3 sct s1 sky130_fd_pr__res_generic_m5 W={secondary:g} L={marker} m=1",
        f"R4 s2 sct sky130_fd_pr__res_generic_m5 W={secondary:g} L={marker} m=1",
        ".ends",
        "",
    ])


def describe(size):
    def winding(spec):
        return f"{spec['turns']} x {spec['width']:g} at {spec['spacing']:g}"

    return (f"outer {size['outer']:g}, gap {size['gap']:g}, lead {size['lead']:g}, "
            f"secondary {winding(size['secondary'])}, primary {winding(size['primary'])}, leads {size.get('leads', 'two_sides')}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/sweep_transformer.py")
    parser.add_argument("--count", type=int, default=30)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--only", nargs="+", help="named sizes to draw in place of the random ones")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)

    kit = get_kit("sky130")
    out = sweep.out_folder(parser, args.out)

    # the sizes
    if args.only is None:
        sizes = dict(NAMED_SIZES)
        drawn, refused = transformer.random_sizes(kit, args.count, args.seed)
        sizes.update({f"sweep_{index:03d}": size for index, size in enumerate(drawn)})
        summary = f"seed {args.seed}: {args.count} sizes drawn, {refused} draws refused by check(), and {len(NAMED_SIZES)} named sizes"
    else:
        unknown = sorted(set(args.only) - set(NAMED_SIZES))
        if unknown:
            parser.error(f"no named size {', '.join(unknown)}; the named sizes are {', '.join(NAMED_SIZES)}")
        sizes = {name: NAMED_SIZES[name] for name in args.only}
        summary = f"the named sizes {', '.join(args.only)}"
    print(summary)

    def draw(layout, name, size):
        transformer.draw(kit, layout, name, **size)

    return sweep.sign_off(out, sizes, summary, draw, schematic, describe, "transformer_sweep", PORTS, "scripts/sweep_transformer.py", args.signoff)


if __name__ == "__main__":
    sys.exit(main())
