# ===========================================================================
# pdk.py            SG13G2 kit loader and layer table
# ===========================================================================

import os
import sys

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
PCELL_LIBRARY = "SG13_dev"


class KitError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ---------------------------------------------------------------------------

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "Metal2.text": (10, 25),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "Metal3.pin":  (30, 2),
    "Metal3.text": (30, 25),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "NWell":       (31, 0),
    "PolyRes":     (128, 0),
    "TEXT":        (63, 0),
}


# ---------------------------------------------------------------------------
# Design rules used by the drawers (um)
# ---------------------------------------------------------------------------

RULES = {
    "activ_space":        0.21,
    "cont_size":          0.16,
    "cont_space":         0.18,
    "cont_in_activ":      0.07,
    "cont_in_poly":       0.07,
    "poly_cont_to_activ": 0.14,
    "poly_space":         0.18,
    "poly_endcap":        0.18,
    "metal1_width":       0.16,
    "metal1_space":       0.18,
    "metal1_endcap":      0.05,
    "metal2_width":       0.20,
    "metal2_space":       0.21,
    "via1_size":          0.19,
    "via1_space":         0.22,
    "via_array_space":    0.29,
    "via_endcap":         0.05,
    "nwell_width":        0.62,
    "nwell_space":        0.62,
    "nwell_over_pactiv":  0.31,
    "nwell_to_ptap":      0.24,
    "psd_over_pactiv":    0.18,
    "psd_to_nactiv":      0.18,
    "psd_to_ngate":       0.30,
    "mos_width_min":      0.15,
    "mos_length_min":     0.13,
    "rppd_width_min":     0.50,
    "rppd_length_min":    0.50,
}


def kit_root(kit=KIT):
    """Folder of the named kit under $PDK_ROOT, or KitError."""
    if kit != KIT:
        raise KitError(f"kit '{kit}' is not supported: miramp draws for {KIT} only")
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise KitError(f"PDK_ROOT is not set: export PDK_ROOT as the folder that holds "
                       f"{kit} (for example export PDK_ROOT=/opt/pdk)")
    root = os.path.join(pdk_root, kit)
    if not os.path.isdir(root):
        raise KitError(f"kit '{kit}' is not installed under {pdk_root}")
    return root


_loaded = {}


def load(kit=KIT):
    """Register the kit's PCell library in klayout.db and return it."""
    if kit in _loaded:
        return _loaded[kit]
    root = kit_root(kit)
    python_dir = os.path.join(root, "libs.tech", "klayout", "python")
    api_dir = os.path.join(python_dir, "pycell4klayout-api", "source", "python")
    for folder in (python_dir, api_dir):
        if not os.path.isdir(folder):
            raise KitError(f"kit '{kit}' has no KLayout PCell code at {folder}")
        if folder not in sys.path:
            sys.path.insert(0, folder)

    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    library = db.Library.library_by_name(PCELL_LIBRARY)
    if library is None:
        raise KitError(f"kit '{kit}' did not register the {PCELL_LIBRARY} library")
    _loaded[kit] = library
    return library


def model_dir(kit=KIT):
    path = os.path.join(kit_root(kit), "libs.tech", "ngspice", "models")
    if not os.path.isdir(path):
        raise KitError(f"kit '{kit}' has no ngspice models at {path}")
    return path
