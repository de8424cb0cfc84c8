"""Layers and rule values read from the process kit's own files."""

import json
import os
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

from santile.errors import KitError

KITS = {
    "ihp-sg13g2": {
        "tech_json": "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json",
        "layer_map": "libs.tech/klayout/tech/sg13g2.map",
        "layer_properties": "libs.tech/klayout/tech/sg13g2.lyp",
        "klayout": "libs.tech/klayout",
        "xschemrc": "libs.tech/xschem/xschemrc",
        "ngspice": "libs.tech/ngspice",
        "technology_name": "sg13g2",
        "pcell_library": "SG13_dev",
    },
}


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds the process kits")
    return Path(root)


class Kit:
    def __init__(self, name, root=None):
        if name not in KITS:
            known = ", ".join(sorted(KITS))
            raise KitError(f"kit '{name}' is not supported (known kits: {known})")
        self.name = name
        self.paths = KITS[name]
        self.root = Path(root) if root else pdk_root() / name
        if not self.root.is_dir():
            raise KitError(f"kit '{name}' is not installed: {self.root} is not a folder")
        for key in ("tech_json", "layer_map", "layer_properties"):
            if not self.path(key).is_file():
                raise KitError(f"kit '{name}' lacks {self.path(key)}")
        self._rules = None
        self._layers = None

    def path(self, key):
        return self.root / self.paths[key]

    @property
    def technology_name(self):
        return self.paths["technology_name"]

    @property
    def pcell_library(self):
        return self.paths["pcell_library"]

    # RULES
    @property
    def rules(self):
        if self._rules is None:
            self._rules = read_tech_params(self.path("tech_json"))
        return self._rules

    def rule(self, name):
        try:
            value = self.rules[name]
        except KeyError:
            raise KitError(f"kit '{self.name}' has no rule value '{name}'") from None
        return parse_value(name, value)

    # LAYERS
    @property
    def layers(self):
        if self._layers is None:
            self._layers = read_layers(self.path("layer_properties"), self.path("layer_map"))
        return self._layers

    def layer(self, name):
        """Layer and datatype of 'Metal1.drawing', 'NWell.drawing' and so on."""
        if "." not in name:
            name += ".drawing"
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"kit '{self.name}' has no layer '{name}'") from None


def parse_value(name, value):
    """Rule values in um; PCell limits such as '0.13u' come as strings with SI suffixes."""
    if isinstance(value, (int, float)):
        return float(value)
    text = str(value).strip()
    scale = {"m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
    try:
        if text and text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except ValueError:
        raise KitError(f"rule value '{name}' = {value!r} is not a number") from None


def read_tech_params(path):
    try:
        data = json.loads(Path(path).read_text())
        params = data["techParams"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise KitError(f"cannot read the technology parameters in {path}: {error}") from None
    if not isinstance(params, dict) or not params:
        raise KitError(f"{path} holds no technology parameters")
    return params


def read_layers(properties_path, map_path):
    """Names to (layer, datatype) from the layer properties, checked against the stream layer map.

    The kit's stream map lists only the metals and vias, so the front-end layers come from the
    layer properties file; where both name a layer they must agree.
    """
    layers = {}
    try:
        root = ElementTree.parse(properties_path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise KitError(f"cannot read the layer properties in {properties_path}: {error}") from None
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, _, datatype = source.partition("@")[0].partition("/")
        try:
            layers[name] = (int(layer), int(datatype))
        except ValueError:
            raise KitError(f"layer '{name}' has an unreadable source '{source}'") from None
    if not layers:
        raise KitError(f"{properties_path} defines no layers")

    for name, purposes, layer, datatype in read_stream_map(map_path):
        if "NET" in purposes.split(","):
            key = f"{name}.drawing"
        elif purposes == "PIN,LEFPIN":
            key = f"{name}.pin"
        else:
            continue
        if key in layers and layers[key] != (layer, datatype):
            raise KitError(
                f"layer '{key}' is {layers[key]} in the layer properties but "
                f"({layer}, {datatype}) in the stream map")
        layers.setdefault(key, (layer, datatype))
    return layers


def read_stream_map(path):
    rows = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise KitError(f"cannot read the layer map {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 4:
            raise KitError(f"{path}:{number}: expected four fields, found '{text}'")
        try:
            rows.append((fields[0], fields[1], int(fields[2]), int(fields[3])))
        except ValueError:
            raise KitError(f"{path}:{number}: layer numbers are not integers in '{text}'") from None
    if not rows:
        raise KitError(f"{path} holds no layers")
    return rows


@lru_cache(maxsize=None)
def load(name="ihp-sg13g2"):
    return Kit(name)
