import importlib.util
import pathlib

import pytest

SPEC = importlib.util.spec_from_file_location("skew", pathlib.Path(__file__).parent.parent / "scripts" / "skew.py")
skew = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(skew)

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
"""


def test_each_library_takes_its_own_corner():
    text = skew.skewed_header(HEADER, "mos_ss", "mos_ff")
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss" in text
    assert ".lib /kit/models/cornerMOShv.lib mos_ff" in text
    assert "res_typ" in text


def test_swapped_order_swaps_libraries():
    text = skew.skewed_header(HEADER, "mos_ff", "mos_ss")
    assert ".lib /kit/models/cornerMOSlv.lib mos_ff" in text
    assert ".lib /kit/models/cornerMOShv.lib mos_ss" in text


@pytest.mark.parametrize("drop", ["cornerMOSlv", "cornerMOShv"])
def test_header_without_a_library_fails(drop):
    header = "\n".join(line for line in HEADER.splitlines() if drop not in line)
    with pytest.raises(SystemExit, match="not once each"):
        skew.skewed_header(header, "mos_ss", "mos_ff")


def test_header_from_nokit_fails():
    with pytest.raises(SystemExit):
        skew.skewed_header(".lib /nokit/models/mos.lib tt\n", "mos_ss", "mos_ff")
