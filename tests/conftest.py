import os
from pathlib import Path

import pytest

from etalonlib.kit import kit_paths

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["sg13g2_inv_2", "sg13g2_buf_8", "sg13g2_nand4_1", "sg13g2_nand2_1", "sg13g2_nor2_1",
         "sg13g2_a21oi_1", "sg13g2_mux2_1", "sg13g2_xnor2_1"]


@pytest.fixture(scope="session")
def kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the tests read the ihp-sg13g2 kit")
    return kit_paths()


@pytest.fixture(scope="session")
def cut_inv_2(kit, tmp_path_factory):
    from etalonlib.kit import cut_netlist

    path = tmp_path_factory.mktemp("netlists") / "sg13g2_inv_2.sp"
    path.write_text(cut_netlist(kit["spice"], "sg13g2_inv_2"))
    return path
