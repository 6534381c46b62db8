import os
import sys
import tomllib

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from doc import schematic_config  # noqa: E402

CONFIG = """include = "signoff/x.limits.toml"

[[corner]]
name = "hot"

[[cell]]
name = "core"
layout = "build/layout/core.gds"

[[bench]]
name = "chain"
deck = "bench/chain.spice"

[[fault]]
patch = "tests/faults/slip.patch"
fails = "spec:gain"
"""


def test_copy_drops_layouts_and_faults_and_renames():
    copy = tomllib.loads(schematic_config.schematic_copy(CONFIG, "x_schematic"))
    assert copy["name"] == "x_schematic"
    assert "cell" not in copy and "fault" not in copy
    assert [b["name"] for b in copy["bench"]] == ["chain"]
    assert [c["name"] for c in copy["corner"]] == ["hot"]


def test_copy_refuses_a_named_configuration():
    with pytest.raises(ValueError):
        schematic_config.schematic_copy('name = "x"\n' + CONFIG, "y")
