import os
from pathlib import Path

import pytest

from etalonlib.kit import kit_paths

# APPROX WITHOUT AN ABSOLUTE FLOOR
# pytest.approx also accepts any difference under 1e-12, which is larger than every capacitance in
# farads and many times in seconds here, so such a comparison would always pass. Every approx in
# these tests is relative only (1e-6 unless given) unless the test names an absolute tolerance.
_approx = pytest.approx


def _relative_approx(expected, rel=None, abs=None, nan_ok=False):
    if abs is None:
        return _approx(expected, rel=1e-6 if rel is None else rel, abs=0.0, nan_ok=nan_ok)
    return _approx(expected, rel=rel, abs=abs, nan_ok=nan_ok)


pytest.approx = _relative_approx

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
    from etalonlib.netlist import cut_netlist

    path = tmp_path_factory.mktemp("netlists") / "sg13g2_inv_2.sp"
    path.write_text(cut_netlist(kit["spice"], "sg13g2_inv_2"))
    return path
