# ===========================================================================
# test_pdk.py       Kit loader
# ===========================================================================

import pytest

from miramp import pdk


def test_kit_loads_pcells():
    library = pdk.load()
    names = {library.layout().pcell_declaration(index).name()
             for index in library.layout().pcell_ids()}
    assert {"nmos", "pmos", "rppd", "ptap1", "ntap1"} <= names


def test_unknown_kit_fails():
    with pytest.raises(pdk.KitError, match="nokit"):
        pdk.load("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.KitError, match="PDK_ROOT"):
        pdk.kit_root()


def test_kit_absent_from_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.KitError, match="not installed"):
        pdk.kit_root()


def test_model_folder_found():
    assert pdk.model_dir().endswith("models")
