"""Kit paths, layers and rule values

Everything here is read from the installed IHP SG13G2 kit. Layer numbers come
from the kit's KLayout layer properties and rule values from its
sg13g2_tech.json, so that no value of the kit is typed in twice.
"""

import functools
import json
import os
import re
import shutil
import sys
import tempfile
from decimal import Decimal, InvalidOperation
from pathlib import Path

KIT_NAME = "ihp-sg13g2"

# Database unit of every layout, in um
DBU = 0.001

# SI prefixes of the kit's values
SI_PREFIXES = {"f": Decimal("1e-15"), "p": Decimal("1e-12"), "n": Decimal("1e-9"),
               "u": Decimal("1e-6"), "m": Decimal("1e-3")}


class KitError(RuntimeError):
    """The process kit is missing or is not the one ditlay is drawn for."""


class Kit:
    """One installed kit, found from PDK_ROOT and PDK."""

    def __init__(self, root=None, name=None):
        root = root if root is not None else os.environ.get("PDK_ROOT")
        name = name if name is not None else os.environ.get("PDK", KIT_NAME)
        if not root:
            raise KitError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
        if name != KIT_NAME:
            raise KitError(f"kit {name!r} is not supported: ditlay is drawn for {KIT_NAME} (set PDK={KIT_NAME})")
        self.root = Path(root)
        self.name = name
        self.path = self.root / name
        if not self.path.is_dir():
            raise KitError(f"kit {name} not found under PDK_ROOT={root}")
        self.klayout = self.path / "libs.tech" / "klayout"
        self.ngspice = self.path / "libs.tech" / "ngspice"
        self.tech_json = self.klayout / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
        self.layer_file = self.klayout / "tech" / "sg13g2.lyp"
        for needed in (self.tech_json, self.layer_file):
            if not needed.is_file():
                raise KitError(f"kit file missing: {needed}")

    @functools.cached_property
    def rules(self):
        """Rule values of the kit's techParams, by name (Rppd_a, NW_d1 and so on)."""
        with open(self.tech_json) as handle:
            return json.load(handle)["techParams"]

    def rule(self, name):
        """One rule value in um, as a Decimal so that sums stay on the grid."""
        value = self.rules[name]
        return Decimal(str(value).rstrip("u")) if isinstance(value, str) else Decimal(str(value))

    def quantity(self, name):
        """One kit value in SI units, as a Decimal; '1.5m' is 0.0015 and '40p' is 4e-11."""
        text = str(self.rules[name]).strip()
        scale = SI_PREFIXES.get(text[-1:])
        try:
            return Decimal(text[:-1]) * scale if scale else Decimal(text)
        except InvalidOperation:
            raise KitError(f"kit value {name} = {text!r} is not a number") from None

    def length(self, name):
        """One kit length in um, as a Decimal; a bare 0.42 and '10u' are in um, '1m' is 1000 um."""
        text = str(self.rules[name]).strip()
        if text[-1:] not in SI_PREFIXES:
            return self.rule(name)
        return Decimal(f"{(self.quantity(name) / Decimal('1e-6')).normalize():f}")

    @functools.cached_property
    def layers(self):
        """GDS layer and datatype of every named layer, as {'Activ.drawing': (1, 0)}."""
        text = self.layer_file.read_text()
        pairs = re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)</source>", text)
        if not pairs:
            raise KitError(f"no layers read from {self.layer_file}")
        return {name: (int(layer), int(datatype)) for name, layer, datatype in pairs}

    def layer(self, name):
        """GDS layer and datatype; a bare name means its drawing purpose."""
        key = name if "." in name else name + ".drawing"
        if key not in self.layers:
            raise KitError(f"layer {key} is not in the kit's layer table")
        return self.layers[key]

    def load_pcells(self):
        """Register the kit's SG13_dev PCell library with klayout.db and return it."""
        import klayout.db as db

        library = db.Library.library_by_name("SG13_dev")
        if library is not None:
            return library
        python = self.klayout / "python"
        for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
            if str(folder) not in sys.path:
                sys.path.insert(0, str(folder))

        # The kit's loader writes each PCell module into the temp folder under
        # a fixed name and deletes it, so two builds at once race for the same
        # files. Load it through a temp folder of this process's own.
        shared = tempfile.tempdir
        tempfile.tempdir = tempfile.mkdtemp(prefix="ditlay-pcells-")
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            shutil.rmtree(tempfile.tempdir, ignore_errors=True)
            tempfile.tempdir = shared

        library = db.Library.library_by_name("SG13_dev")
        if library is None:
            raise KitError("the kit's PCell library SG13_dev did not register")
        return library


@functools.lru_cache(maxsize=None)
def kit():
    """The kit named by the environment, read once."""
    return Kit()
