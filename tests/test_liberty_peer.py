import pytest

from bihold.liberty import roundtrip
from bihold.liberty.peer import benchmark, roundtrip as peer_roundtrip, roundtrip_section

SG13G2_TYP = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


@pytest.mark.kit
def test_peer_round_trip_of_sg13g2_through_opensta(kit_file, tmp_path):
    """liberty-parser's round trip of sg13g2 typ, read by OpenSTA, beside ours.
    What the peer's file gives is recorded in the test's output, not judged;
    ours must pass."""
    source = kit_file(SG13G2_TYP)
    ours = roundtrip.one(source, tmp_path / "ours")
    theirs = peer_roundtrip(source, tmp_path / "peer")

    print(roundtrip_section(theirs, ours))
    assert ours["passed"], ours
    # OpenSTA ran on the peer's file and counted its cells, whatever it warned.
    assert theirs["sta"]["status"] == 0 and theirs["sta"]["cells"] == ours["cells"], theirs["sta"]
    assert theirs["error"] is None, theirs["error"]


def test_benchmark_ratio_is_peer_time_over_ours(monkeypatch, tmp_path):
    from bihold.liberty import peer

    times = iter([(1.0, 0.5), (3.0, 0.25), (2.0, 0.5), (5.0, 0.25), (1.5, 0.5), (4.0, 0.25)])
    monkeypatch.setattr(peer, "_ours", lambda path: next(times))
    monkeypatch.setattr(peer, "_theirs", lambda path: next(times))
    result = benchmark(tmp_path / "x.lib", repeats=3)
    # Medians: ours 1.5 s, peer 4.0 s; writes 0.5 s and 0.25 s.
    assert result["ours_parse"] == 1.5 and result["peer_parse"] == 4.0
    assert result["parse_ratio"] == pytest.approx(4.0 / 1.5)
    assert result["write_ratio"] == pytest.approx(0.5)
    with pytest.raises(ValueError):
        benchmark(tmp_path / "x.lib", repeats=0)
