# ===========================================================================
# test_pdk.py       Kit loader
# ===========================================================================

import os
import subprocess
import sys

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
    with pytest.raises(pdk.KitError, match="export PDK_ROOT as the folder that holds ihp-sg13g2"):
        pdk.kit_root()


def test_build_without_pdk_root_says_what_to_set(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([sys.executable, "-m", "miramp.build", "--out", str(tmp_path),
                             "diff_pair"], env=environment, capture_output=True, text=True)
    assert result.returncode == 2
    assert "export PDK_ROOT" in result.stderr and "Traceback" not in result.stderr


def test_kit_absent_from_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.KitError, match="not installed"):
        pdk.kit_root()


def test_model_folder_found():
    assert pdk.model_dir().endswith("models")
