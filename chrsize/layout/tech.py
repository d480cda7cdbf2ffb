import json
import xml.etree.ElementTree as ElementTree

from chrsize import pdk


class LayerError(RuntimeError):
    pass


def read_layer_table(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise LayerError(f"cannot read layer table {path}: {error}") from error
    table = {}
    for properties in root.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source or "." not in name:
            continue
        try:
            layer, datatype = source.split("@")[0].split("/")
            table[name] = (int(layer), int(datatype))
        except ValueError as error:
            raise LayerError(f"{path}: unparsed source '{source}' of {name}") from error
    if not table:
        raise LayerError(f"{path} names no layers")
    return table


def read_rules(path):
    try:
        with open(path) as stream:
            return json.load(stream)["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise LayerError(f"cannot read rule table {path}: {error}") from error


class Tech:
    # kit layers and rule values

    def __init__(self, layers, rules):
        self.layers = layers
        self.rules = rules

    @classmethod
    def from_kit(cls, environ=None):
        return cls(read_layer_table(pdk.layer_table_path(environ)),
                   read_rules(pdk.drc_rules_path(environ)))

    def layer(self, name):
        key = name if "." in name else name + ".drawing"
        if key not in self.layers:
            raise LayerError(f"layer {key} is not in the kit's layer table")
        return self.layers[key]

    def rule(self, name):
        if name not in self.rules:
            raise LayerError(f"rule {name} is not in the kit's rule table")
        return self.rules[name]


_tech = None


def tech():
    # read once on first use
    global _tech
    if _tech is None:
        _tech = Tech.from_kit()
    return _tech
