import os
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def kit_root(kit=KIT, environ=None):
    environ = os.environ if environ is None else environ
    if kit != KIT:
        raise KitError(f"kit '{kit}' is not supported: chrsize works on {KIT} only")
    root = environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds " + KIT)
    path = Path(root) / kit
    if not (path / "libs.tech").is_dir():
        raise KitError(f"kit {kit} not found: {path}/libs.tech does not exist")
    return path


def tool_env(environ=None):
    # the shell may name another kit in PDK, and the kit's .spiceinit and xschemrc follow it
    environ = dict(os.environ if environ is None else environ)
    root = kit_root(environ=environ)
    environ["PDK"] = KIT
    environ["PDK_ROOT"] = str(root.parent)
    return environ


def klayout_tech(environ=None):
    return kit_root(environ=environ) / "libs.tech" / "klayout" / "tech"


def layer_table_path(environ=None):
    path = klayout_tech(environ) / "sg13g2.lyp"
    if not path.is_file():
        raise KitError(f"layer table not found: {path}")
    return path


def drc_rules_path(environ=None):
    path = klayout_tech(environ) / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    if not path.is_file():
        raise KitError(f"rule table not found: {path}")
    return path
