# Kit data
import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(RuntimeError):
    pass


# Layers the tool draws, by the kit's layer names
LAYER_NAMES = {
    "tap": "tap.drawing",
    "psdm": "psdm.drawing",
    "licon": "licon1.drawing",
    "li1": "li1.drawing",
    "li1_pin": "li1.pin",
    "mcon": "mcon.drawing",
    "met1": "met1.drawing",
    "met1_pin": "met1.pin",
    "via1": "via.drawing",
    "met2": "met2.drawing",
    "met2_pin": "met2.pin",
    "via2": "via2.drawing",
    "met3": "met3.drawing",
    "met3_pin": "met3.pin",
    "via3": "via3.drawing",
    "capm": "capm.drawing",
    "met4": "met4.drawing",
    "met4_pin": "met4.pin",
    "via4": "via4.drawing",
    "met5": "met5.drawing",
    "met5_pin": "met5.pin",
    "boundary": "prBoundary.boundary",
}

# Magic rule names for the values the tiler draws to, in the kit's units of nm
MAGIC_RULES = {
    "capm_width": (r"^\s*width\s+\*mimcap\s+(\d+)", "capm.1"),
    "capm_spacing": (r"^\s*spacing\s+\*mimcap\s+\*mimcap\s+(\d+)", "capm.2a"),
    "capm_met3_enclosure": (r"^\s*surround\s+\*mimcap\s+\*metal3/m3\s+(\d+)", "capm.3"),
    "capm_unrelated_met3": (r"^\s*spacing\s+\*metal3\s+\*mimcap\s+(\d+)", "capm.11"),
    "capm_via2_spacing": (r"^\s*spacing\s+via2\s+\*mimcap\s+(\d+)", "capm.8"),
    "capm_via3_enclosure": (r"^\s*surround\s+\*mimcc\s+\*mimcap\s+(\d+)", "capm.4"),
}


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    layers: dict
    mim_cap_per_um2: float
    mim_dw_um: float
    mim_mismatch: float
    rules_um: dict

    def layer(self, key):
        return self.layers[key]


def kit_root(name="sky130A", pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit {name} not found under PDK_ROOT ({pdk_root})")
    return root


def _read(path):
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path.read_text(errors="replace")


def read_layers(root):
    text = _read(root / "libs.tech" / "klayout" / "tech" / f"{root.name}.lyp")
    found = {}
    for match in re.finditer(r"<name>\s*([\w.]+)\s*-\s*(\d+)/(\d+)\s*</name>", text):
        found.setdefault(match.group(1), (int(match.group(2)), int(match.group(3))))
    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in found:
            raise KitError(f"layer {name} not in the kit's layer table")
        layers[key] = found[name]
    return layers


def _param(text, name, source):
    match = re.search(rf"\b{name}\s*=\s*\{{?\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", text)
    if not match:
        raise KitError(f"parameter {name} not found in {source}")
    try:
        return float(match.group(1))
    except ValueError:
        raise KitError(f"parameter {name} in {source} is not a number: {match.group(1)}") from None


def read_mim(root):
    models = root / "libs.tech" / "combined" / "continuous"
    nominal = _read(models / "parameters_cap_nom.spice")
    models_global = _read(models / "models_global.spice")
    area = _param(nominal, "sw_cap_mim_ca", "parameters_cap_nom.spice")
    dw = _param(nominal, "sw_cap_mim_dw", "parameters_cap_nom.spice")
    mismatch = _param(models_global, "sw_mm_cmim", "models_global.spice")
    # Convert F/um2 as the model writes it (carea = ca * wc * lc with wc, lc in um)
    return area, dw * 1e6, mismatch


def _corner_param(text, name, source):
    """A passive corner's parameter, {nominal + corner_factor * shift}, with the kit's corner_factor of 1."""
    number = r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"
    match = re.search(rf"\b{name}\s*=\s*\{{\s*({number})\s*\+\s*corner_factor\s*\*\s*({number})\s*\}}", text)
    if not match:
        raise KitError(f"parameter {name} not found in {source} in the form {{nominal+corner_factor*shift}}")
    return float(match.group(1)) + float(match.group(2))


def read_mim_corner(root, cap):
    """MiM area capacitance (F/um2) and width offset (um) of the passive corner cap (nom, high or low)."""
    name = f"parameters_cap_{cap}.spice"
    text = _read(root / "libs.tech" / "combined" / "continuous" / name)
    return _corner_param(text, "sw_cap_mim_ca", name), _corner_param(text, "sw_cap_mim_dw", name) * 1e6


def read_rules(root):
    text = _read(root / "libs.tech" / "magic" / f"{root.name}.tech")
    rules = {}
    for key, (pattern, rule) in MAGIC_RULES.items():
        match = re.search(pattern, text, re.MULTILINE)
        if not match:
            raise KitError(f"rule {rule} not found in the Magic technology file")
        rules[key] = int(match.group(1)) / 1000.0
    return rules


def load(name="sky130A", pdk_root=None):
    root = kit_root(name, pdk_root)
    area, dw, mismatch = read_mim(root)
    return Kit(
        name=name,
        root=root,
        layers=read_layers(root),
        mim_cap_per_um2=area,
        mim_dw_um=dw,
        mim_mismatch=mismatch,
        rules_um=read_rules(root),
    )
