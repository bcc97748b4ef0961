# ==============================================================================
#  test_ls_ratio_drive.py   trip point on the drain of the driving device
# ==============================================================================

import pytest

from benches import ls_ratio
from benches.ls_ratio import RatioError
from conftest import CASES

CELLS_Q = (CASES / "ls_ratio" / "cells_q.spice").read_text()
CELLS_B = (CASES / "compare" / "cells_b.spice").read_text()


def test_latch_node_is_forced_where_qb_drives_out():
    text = ls_ratio.probe_cells(CELLS_Q, ls_ratio.PROBES["wake_lsb"])
    assert "VRFORCE_Q Q VSS {vdd/2}" in text and "VRFORCE_QB QB VSS {vdd}" in text
    assert "VRFORCE_OUT" not in text
    assert "VR_MPS2 MPS2_PROBE Q 0" in text and "VR_MNLW Q MNLW_PROBE 0" in text


def test_out_is_forced_where_the_mirror_drives_it():
    text = ls_ratio.probe_cells(CELLS_B, ls_ratio.PROBES["wake_lsb"])
    assert "VRFORCE_OUT OUT VSS {vdd/2}" in text and "VRFORCE_Q " not in text


def test_halved_pull_downs_of_the_latch_cell():
    text = ls_ratio.probe_cells(CELLS_Q, ls_ratio.PROBES["wake_lsb"], halved=True)
    assert "XMNS DS IN XS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 m=1" in text
    assert "XMNR DR INB XR VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 m=1" in text


def test_cell_without_its_driving_device_fails():
    with pytest.raises(RatioError, match="lacks XMPS2"):
        ls_ratio.probe_cells(CELLS_Q.replace("XMPS2 ", "XMPSX "), ls_ratio.PROBES["wake_lsb"])
