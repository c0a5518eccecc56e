"""Process kit descriptions, one module for each kit that is installed under PDK_ROOT."""

import importlib
import os
from pathlib import Path


class KitError(ValueError):
    pass


# kit name as signoff spells it, module name, folder under PDK_ROOT
KNOWN = {
    "sky130": ("sky130", "sky130A"),
}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so no process kit can be found")
    return Path(root)


def get_kit(name):
    if name not in KNOWN:
        raise KitError(f"unknown process kit {name!r}: mostrix describes {', '.join(sorted(KNOWN))}")
    module_name, folder = KNOWN[name]
    kit_dir = pdk_root() / folder
    if not kit_dir.is_dir():
        raise KitError(f"process kit {name!r} is not installed: {kit_dir} does not exist")
    module = importlib.import_module(f"mostrix.kits.{module_name}")
    return module.Kit(kit_dir)
