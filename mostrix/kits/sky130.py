"""SKY130 description for the mostrix generators.

Rule names follow the SkyWater SKY130 design rule manual (periodic rules). Values are in um.
"""

import re
from pathlib import Path

from mostrix.kits import KitError

NAME = "sky130"

GRID = 0.005

# Magic's device generators round w and l up to this step
MOS_GRID = 0.01

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "li1_label": (67, 5),
    "li1_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "via4": (71, 44),
    "met5": (72, 20),
    "met5_label": (72, 5),
    "met5_pin": (72, 16),
    "met5_res": (72, 13),
    "capm": (89, 44),
    "boundary": (235, 4),
}

# wiring layers from the bottom, with the cut that lands on each from below
METALS = ["li1", "met1", "met2", "met3", "met4", "met5"]
CUT_BELOW = {"li1": "licon", "met1": "mcon", "met2": "via1", "met3": "via2", "met4": "via3", "met5": "via4"}

RULES = {
    # diffusion and tap
    "diff_width": 0.15,             # difftap.1
    "diff_space": 0.27,             # difftap.3
    "nwell_encl_ntap": 0.18,        # difftap.10
    "nwell_width": 0.84,            # nwell.1
    "nwell_space": 1.27,            # nwell.2a
    "ndiff_nwell_space": 0.34,      # difftap.9
    "implant_width": 0.38,          # nsd.1, psd.1
    "implant_encl_diff": 0.125,     # nsd.5a, psd.5a
    "implant_space": 0.38,          # nsd.2, psd.2
    # poly
    "poly_width": 0.15,             # poly.1a
    "poly_space": 0.21,             # poly.2
    "poly_diff_space": 0.075,       # poly.4
    "npc_encl_licon": 0.1,          # licon.15
    # local interconnect and its contacts
    "licon_size": 0.17,             # licon.1
    "licon_space": 0.17,            # licon.2
    "tap_encl_licon": 0.12,         # licon.7
    "li_width": 0.17,               # li.1
    "li_space": 0.17,               # li.3
    "li_encl_licon": 0.08,          # li.5
    "mcon_size": 0.17,              # ct.1
    "mcon_space": 0.19,             # ct.2
    # metals and vias
    "met1_width": 0.14,             # m1.1
    "met1_space": 0.14,             # m1.2
    "met1_encl_mcon": 0.06,         # m1.5
    "met1_area": 0.083,             # m1.6
    "via1_size": 0.15,              # via.1a
    "via1_space": 0.17,             # via.2
    "met1_encl_via1": 0.085,        # via.5a
    "met2_width": 0.14,             # m2.1
    "met2_space": 0.14,             # m2.2
    "met2_encl_via1": 0.085,        # m2.5
    "met2_area": 0.0676,            # m2.6
    "via2_size": 0.2,               # via2.1a
    "via2_space": 0.2,              # via2.2
    "met2_encl_via2": 0.085,        # via2.5
    "met3_width": 0.3,              # m3.1
    "met3_space": 0.3,              # m3.2
    "met3_encl_via2": 0.065,        # m3.4
    "met3_area": 0.24,              # m3.6
    "met5_width": 1.6,              # m5.1
    "met5_space": 1.6,              # m5.2
    "met5_area": 4.0,               # m5.4
}

# cut size, cut spacing and enclosures by the layers below and above
CUTS = {
    "licon": {"size": 0.17, "space": 0.17},
    "mcon": {"size": 0.17, "space": 0.19, "below": 0.0, "above": 0.06},
    "via1": {"size": 0.15, "space": 0.17, "below": 0.085, "above": 0.085},
    "via2": {"size": 0.2, "space": 0.2, "below": 0.085, "above": 0.065},
    "via3": {"size": 0.2, "space": 0.2, "below": 0.09, "above": 0.065},
    "via4": {"size": 0.8, "space": 0.8, "below": 0.19, "above": 0.31},
}

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
    "res_high": "sky130_fd_pr__res_high_po",
    "res_xhigh": "sky130_fd_pr__res_xhigh_po",
    "res_m5": "sky130_fd_pr__res_generic_m5",
}

# drawn limits of the thin-oxide transistors that the Magic generator takes
MOS_LIMITS = {
    "sky130_fd_pr__nfet_01v8": {"w_min": 0.42, "w_max": 100.0, "l_min": 0.15, "l_max": 100.0},
    "sky130_fd_pr__pfet_01v8": {"w_min": 0.42, "w_max": 100.0, "l_min": 0.15, "l_max": 100.0},
}

# Poly resistors: the widths that the kit models (one Magic generator each), the shortest
# length and the step to which Magic's generator rounds the length up. Magic's generator takes
# l = 0.50 um, but it paints that body 0.34 um long and fails its own P+ poly.1a rule there.
POLY_RES = {"widths": (0.35, 0.69, 1.41, 2.85, 5.73), "l_min": 0.51, "grid": 0.01}

# res corners and the parameter files that the kit's libraries include for them
RES_CORNERS = {"nom": "parameters_res_nom.spice", "low": "parameters_res_low.spice", "high": "parameters_res_high.spice"}

# MIM capacitor: Magic's generator clamps w and l to these limits and rounds them to the step
MIM_LIMITS = {
    "sky130_fd_pr__cap_mim_m3_1": {"w_min": 2.0, "w_max": 30.0, "l_min": 2.0, "l_max": 30.0, "grid": 0.01},
}

# cap corners and the parameter files that the kit's libraries include for them
RESCAP_CORNERS = {"nom": "res_typical__cap_typical.spice", "low": "res_low__cap_low.spice", "high": "res_high__cap_high.spice"}
CAP_CORNERS = {"nom": "parameters_cap_nom.spice", "low": "parameters_cap_low.spice", "high": "parameters_cap_high.spice"}

# the generic metal resistors of the routing metals, with their Magic type and plane in the tech file
WIRE_METALS = {
    "met1": {"model": "sky130_fd_pr__res_generic_m1", "magic": "allm1", "plane": "metal1"},
    "met2": {"model": "sky130_fd_pr__res_generic_m2", "magic": "allm2", "plane": "metal2"},
    "met3": {"model": "sky130_fd_pr__res_generic_m3", "magic": "allm3", "plane": "metal3"},
    "met4": {"model": "sky130_fd_pr__res_generic_m4", "magic": "allm4", "plane": "metal4"},
    "met5": {"model": "sky130_fd_pr__res_generic_m5", "magic": "allm5", "plane": "metal5"},
}

# the transformer's metals
METAL_RES = {metal: WIRE_METALS[metal] for metal in ("met4", "met5")}


# model file reading
NUMBER = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"


def _read(folder, name):
    path = Path(folder) / name
    try:
        return path.read_text()
    except OSError as error:
        raise KitError(f"{path} can't be read: {error.strerror}") from None


def _corner_file(folder, corners, corner, kind):
    """The text and name of the parameter file of one res or cap corner."""
    if corner not in corners:
        raise KitError(f"{kind} corner {corner!r} is not one of {', '.join(corners)}")
    return _read(folder, corners[corner]), Path(folder) / corners[corner]


def _corner_parameter(text, name, where):
    # every library section of the kit sets corner_factor = 1
    base, step = _find(text, rf"^\.param\s+{name}\s*=\s*\{{\s*{NUMBER}\s*\+\s*corner_factor\s*\*\s*{NUMBER}\s*\}}", name, where)
    return base + step


def _subcircuit(folder, name, device):
    """The text of one subcircuit of a model file, and where it was found."""
    where = Path(folder) / name
    body = re.search(rf"^\.subckt\s+{device}\s.*?^\.ends\s+{device}\b", _read(folder, name), re.MULTILINE | re.DOTALL)
    if body is None:
        raise KitError(f"{where} has no subcircuit {device}")
    return body.group(0), f"{where} ({device})"


def _find(text, pattern, what, where):
    """The numbers of the one line of TEXT that PATTERN matches."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise KitError(f"{where} has {len(found)} lines that give {what}, not 1")
    values = found[0] if isinstance(found[0], tuple) else (found[0],)
    try:
        return [float(value) for value in values]
    except ValueError:
        raise KitError(f"{where}: {what} is not a number ({found[0]})") from None


class Kit:
    name = NAME
    grid = GRID
    mos_grid = MOS_GRID
    layers = LAYERS
    rules = RULES
    cuts = CUTS
    devices = DEVICES
    metals = METALS
    cut_below = CUT_BELOW
    mos_limits = MOS_LIMITS
    poly_res = POLY_RES
    mim_limits = MIM_LIMITS
    metal_res = METAL_RES
    wire_metals = WIRE_METALS
    magic_namespace = "sky130"

    def __init__(self, root):
        self.root = Path(root)
        self.magicrc = self.root / "libs.tech/magic/sky130A.magicrc"
        self.xschemrc = self.root / "libs.tech/xschem/xschemrc"
        self.models = self.root / "libs.tech/combined/sky130.lib.spice"
        self.magic_tech = self.root / "libs.tech/magic/sky130A.tech"

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise KeyError(f"{self.name} has no layer called {name!r}") from None

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)

    def on_grid(self, value):
        return abs(value / self.grid - round(value / self.grid)) < 1e-6

    def poly_res_model(self, corner="nom", folder=None):
        """res_high_po as the kit's continuous models describe it, at one res corner.

        Returns the body and head sheet resistance (ohm/sq) and the offsets (um) of the
        model's effective width and length: weff = w + dw - crowding * max(narrow - w, 0),
        head = head_rsh / (weff + head_dw), body = rsh * (l + dl) / weff.
        """
        folder = Path(folder) if folder is not None else self.models.parent / "continuous"
        parameters, where = _corner_file(folder, RES_CORNERS, corner, "res")
        sheet = {key: _corner_parameter(parameters, name, where)
                 for key, name in (("rsh", "sw_sky130_fd_pr__res_high_po_rs"), ("head_factor", "sw_poly_head_res"))}

        body, where = _subcircuit(folder, "models_resistors.spice", "sky130_fd_pr__res_high_po")
        (head_rsh,) = _find(body, rf"^\+?\s*rhead_ps\s*=\s*{NUMBER}\s*$", "rhead_ps", where)
        (dw,) = _find(body, rf"^\.param\s+rbody_dw\s*=\s*\{{\s*{NUMBER}\s*\+\s*sw_polycd\s*\*\s*[0-9.eE+-]+\s*\}}", "rbody_dw", where)
        crowding, narrow = _find(body, rf"^\+?\s*weff\s*=\s*\{{\s*w\s*\+\s*rbody_dw\s*-\s*{NUMBER}\s*\*\s*max\(\s*{NUMBER}\s*-\s*w\s*,\s*0\s*\)\s*\+\s*2\s*\*\s*sw_polycd\s*\}}", "weff", where)
        (dl,) = _find(body, rf"^\+?\s*leff\s*=\s*\{{\s*l\s*\+\s*{NUMBER}\s*\}}", "leff", where)
        (head_dw,) = _find(body, rf"^rhead\s+r0\s+rb\s+rhead_model\s+w\s*=\s*\{{\s*weff\s*\+\s*{NUMBER}\s*\}}\s+l\s*=\s*1\s*$", "the head resistor", where)
        return {
            "rsh": sheet["rsh"], "head_rsh": head_rsh * sheet["head_factor"], "dw": dw,
            "crowding": crowding, "narrow": narrow, "dl": dl, "head_dw": head_dw,
        }

    def mim_model(self, corner="nom", folder=None):
        """cap_mim_m3_1 as the kit's continuous models describe it, at one cap corner.

        The model grows the drawn w and l by dw each, C = area * (w + dw) * (l + dw), so the
        capacitance per um of perimeter is area * dw / 2. Returns area (fF/um2), dw (um) and
        perimeter (fF/um).
        """
        folder = Path(folder) if folder is not None else self.models.parent / "continuous"
        parameters, where = _corner_file(folder, CAP_CORNERS, corner, "cap")
        value = {key: _corner_parameter(parameters, name, where) for key, name in (("ca", "sw_cap_mim_ca"), ("dw", "sw_cap_mim_dw"))}

        body, where = _subcircuit(folder, "models_capacitors.spice", self.devices["mim"])
        (w_scale,) = _find(body, rf"^(?:\.param|\+)\s+wc\s*=\s*\{{\s*w\s*\+\s*sw_cap_mim_dw\s*\*\s*{NUMBER}\s*\}}", "wc", where)
        (l_scale,) = _find(body, rf"^(?:\.param|\+)\s+lc\s*=\s*\{{\s*l\s*\+\s*sw_cap_mim_dw\s*\*\s*{NUMBER}\s*\}}", "lc", where)
        if w_scale != l_scale:
            raise KitError(f"{where} grows w and l by different amounts")
        carea = re.findall(r"^(?:\.param|\+)\s+carea\s*=\s*\{\s*sw_cap_mim_ca\s*\*\s*wc\s*\*\s*lc\s*[*}]", body, re.MULTILINE)
        element = re.findall(r"^c\S*\s+c0\s+c1\s+c\s*=\s*\{\s*carea\s*\}\s*$", body, re.MULTILINE | re.IGNORECASE)
        if len(carea) != 1 or len(element) != 1:
            raise KitError(f"{where} is no longer one capacitor of sw_cap_mim_ca * wc * lc")

        # F/um2 to fF/um2, and dw from m to um by the model's own factor
        area = value["ca"] * 1e15
        dw = value["dw"] * w_scale
        return {"area": area, "dw": dw, "perimeter": area * dw / 2}

    def metal_res_model(self, corner="nom", folder=None, rescap=None, metals=None):
        """met4 and met5 (or METALS, a table like wire_metals) as the kit's continuous models describe
        them, and via4 as its r+c files do, at one res corner.

        Returns {metal: {"rsh": ohm/sq, "dw": um}} for each metal, where a wire of drawn w and
        l has rsh * l / (w - 2 dw) as the model computes it, and "via4", the ohm of one via4 cut.
        """
        folder = Path(folder) if folder is not None else self.models.parent / "continuous"
        rescap = Path(rescap) if rescap is not None else self.models.parent / "rescap"
        parameters, where = _corner_file(folder, RES_CORNERS, corner, "res")

        def parameter(name):
            return _corner_parameter(parameters, name, where)

        models = _read(folder, "models_resistors.spice")
        model_where = folder / "models_resistors.spice"
        found = {}
        for metal, names in (self.metal_res if metals is None else metals).items():
            short = names["model"].rsplit("_", 1)[1]
            line = re.findall(
                rf"^\.model\s+{names['model']}\s+r\s.*\brsh\s*=\s*\{{\s*sw_{names['model']}_rs\s*\}}"
                rf"\s+dw\s*=\s*\{{\s*\"\s*-\s*sw_{short}_dw\s*/\s*2\s*-\s*{short}_dw\s*/\s*2\s*\"\s*\}}",
                models, re.MULTILINE)
            if len(line) != 1:
                raise KitError(f"{model_where}: {names['model']} is no longer rsh = sw_{names['model']}_rs, dw = -sw_{short}_dw/2 - {short}_dw/2")
            (drawn,) = _find(models, rf"^\+\s*{short}_dw\s*=\s*{NUMBER}u\s*$", f"{short}_dw", model_where)

            # sw_m5_dw is in m and m5_dw in um, and the model takes half of each off either edge
            dw = -parameter(f"sw_{short}_dw") * 1e6 / 2 - drawn / 2
            found[metal] = {"rsh": parameter(f"sw_{names['model']}_rs"), "dw": dw}

        # The continuous library's sw_rcvia4 is 3.41 ohm, the figure of via2 and via3, while the
        # r+c files and Magic's tech file give 0.38 ohm for the larger via4 cut. We take rcvia4.
        text, where = _corner_file(rescap, RESCAP_CORNERS, corner, "res")
        (found["via4"],) = _find(text, rf"^\+\s*rcvia4\s*=\s*{NUMBER}\s*$", "rcvia4", where)
        return found

    def contact_res_model(self, corner="nom", rescap=None):
        """Sheet resistances (ohm/sq) and contact resistances (ohm per cut) of the kit's r+c files at one res corner.

        Returns n+ diffusion (rdn), li1 (rl1), met1 and met2 (rm1, rm2) sheets, and licon on n+
        diffusion (rcn), mcon (rcl1), via1 (rcvia) and via2 (rcvia2) cuts.
        """
        rescap = Path(rescap) if rescap is not None else self.models.parent / "rescap"
        text, where = _corner_file(rescap, RESCAP_CORNERS, corner, "res")
        return {name: _find(text, rf"^\+\s*{name}\s*=\s*{NUMBER}\s*$", name, where)[0]
                for name in ("rdn", "rl1", "rm1", "rm2", "rcn", "rcl1", "rcvia", "rcvia2")}

    def mos_bin(self, device, process, w, l, folder=None):
        """The parameters of the model bin of DEVICE that holds one finger of w x l um, at a process corner."""
        folder = Path(folder) if folder is not None else self.root / "libs.ref/sky130_fd_pr/spice"
        text = _read(folder, f"{device}__{process}.pm3.spice")
        found = []
        for match in re.finditer(r"^\.model\s+(\S+)\s+[np]mos\b(.*?)(?=^\.model|\Z)", text, re.MULTILINE | re.DOTALL):
            values = {key.lower(): float(value) for key, value in re.findall(rf"\b(\w+)\s*=\s*{NUMBER}", match.group(2))}
            if all(key in values for key in ("lmin", "lmax", "wmin", "wmax")) and \
                    values["lmin"] <= l * 1e-6 < values["lmax"] and values["wmin"] <= w * 1e-6 <= values["wmax"] * (1 + 1e-9):
                found.append(values)
        if len(found) != 1:
            raise KitError(f"{folder / f'{device}__{process}.pm3.spice'} has {len(found)} bins for w = {w} um, l = {l} um, not 1")
        return found[0]

    def extract_rules(self, path=None, metals=None):
        """The heights and capacitance rules of met4 and met5 (or METALS, a table like wire_metals) in Magic's tech file.

        They are read from the first extract style, for its first variant, as the lines
        that hold for that variant. Capacitances are in aF/um2 (area, overlap) and aF/um (edges).
        """
        path = Path(path) if path is not None else self.magic_tech
        text = _read(path.parent, path.name)
        section = re.search(r"^extract\s*$(.*?)^end\s*$", text, re.MULTILINE | re.DOTALL)
        if section is None:
            raise KitError(f"{path} has no extract section")
        lines = section.group(1).splitlines()
        styles = [index for index, line in enumerate(lines) if re.match(r"^\s*style\s", line)]
        if not styles:
            raise KitError(f"{path} has no extract style")
        first = styles[0]
        match = re.match(r"^\s*style\s+\S+\s+variants\s+(\S+)", lines[first])
        variant = match.group(1).split(",")[0] if match else "*"
        end = styles[1] if len(styles) > 1 else len(lines)

        # the lines that hold for the first variant
        active, chosen = True, []
        for line in lines[first + 1:end]:
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if words[0] == "variants":
                names = words[1].split(",") if len(words) > 1 else []
                active = "*" in names or variant in names
            elif active:
                chosen.append(words)
        where = f"{path} (extract style, variant {variant})"
        if ["units", "microns"] not in chosen:
            raise KitError(f"{where} does not give its rules in microns")

        def value(key, *names, count=1):
            hits = [words[1 + len(names):] for words in chosen if words[0] == key and words[1:1 + len(names)] == list(names)]
            label = " ".join((key,) + names)
            if len(hits) != 1:
                raise KitError(f"{where} has {len(hits)} lines that give {label}, not 1")
            if not 1 <= len(hits[0]) <= count:
                raise KitError(f"{where}: {label} has {len(hits[0])} numbers")
            try:
                return [float(number) for number in hits[0]]
            except ValueError:
                raise KitError(f"{where}: {label} is not a number ({' '.join(hits[0])})") from None

        rules = {"halo": value("sidehalo")[0], "height": {}, "area": {}, "perimeter": {}, "sidewall": {}, "overlap": {}, "sideoverlap": {}}
        metals = self.metal_res if metals is None else metals
        for metal, names in metals.items():
            kind, plane = names["magic"], names["plane"]
            bottom_thickness = value("height", kind, count=2)
            if len(bottom_thickness) != 2:
                raise KitError(f"{where}: height {kind} must give a height and a thickness")
            rules["height"][metal] = tuple(bottom_thickness)
            rules["area"][metal] = value("defaultareacap", kind, plane)[0]
            rules["perimeter"][metal] = value("defaultperimeter", kind, plane)[0]
            sidewall = value("defaultsidewall", kind, plane, count=2)
            rules["sidewall"][metal] = (sidewall[0], sidewall[1] if len(sidewall) > 1 else 0.0)
            for other, other_names in metals.items():
                if other == metal:
                    continue
                pair = (kind, plane, other_names["magic"], other_names["plane"])
                rules["sideoverlap"][(metal, other)] = value("defaultsideoverlap", *pair)[0]
                if METALS.index(other) < METALS.index(metal):
                    rules["overlap"][(metal, other)] = value("defaultoverlap", *pair)[0]
        return rules
