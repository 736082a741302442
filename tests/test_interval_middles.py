import pytest

from bihold.char.cell import ROOT
from bihold.char.corner import from_kit
from bihold.qa import unseen

EDFX = "sky130_fd_sc_hd__edfxtp_1"
CORNER = "tt_025C_1v80"


# HOLD FALL OF THE ENABLE FLOP IN THE MIDDLE OF AN INTERVAL
# Hold bends along CLK slew near 1 ns, and a curve of one bend is furthest from its chord in the middle of an
# interval, further than at the third where the unseen-point gate looks.
@pytest.mark.kit
def test_edfxtp_1_d_hold_fall_at_d_0p03_and_clk_1p25_ns_meets_the_bound(tmp_path):
    points = {(EDFX, "D_hold_rising_fall"): [(0.03, 1.25)]}
    rows = unseen.check(ROOT / "liberty" / f"kitflops_{CORNER}.lib", [EDFX], from_kit(CORNER), tmp_path, workers=1,
                        points=points)
    assert [(row["data_slew"], row["clock_slew"]) for row in rows] == points[(EDFX, "D_hold_rising_fall")]
    misses = [unseen.miss_line(row) for row in rows if not row["passes"]]
    assert not misses, "; ".join(misses)
