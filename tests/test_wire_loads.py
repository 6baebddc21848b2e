import pytest

from hodmix.wire_loads import WireError, deck, wire_loads

EXTRACTION = """* extracted
.subckt hodmix_core vdd vss rfp rfn
X1 fold_p xgm_gp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Cw0 fold_p vss 8.5e-15
Cw1 xgm_gp xgm_ga_p 9.2e-14
Cw2 vblp vbln 3e-15
Cw3 fold_p ifp 5e-17
.ends
"""


def test_nets_renamed_and_small_or_shorted_dropped():
    loads = wire_loads(EXTRACTION)
    assert loads == [("fold_p", "0", pytest.approx(8.5e-15)), ("xgm.gp", "xgm.ga_p", pytest.approx(9.2e-14))]


def test_deck_gives_femtofarads():
    text = deck(wire_loads(EXTRACTION), "x.spice")
    assert "cwire0 fold_p 0 8.50f" in text
    assert "cwire1 xgm.gp xgm.ga_p 92.00f" in text


@pytest.mark.parametrize("text", [
    "",
    EXTRACTION.replace("fold_p vss", "fold_q vss"),
    EXTRACTION.replace("8.5e-15", "8.5x"),
    ".subckt hodmix_core vdd\n.ends\n",
])
def test_unknown_garbled_or_empty_fails(text):
    with pytest.raises(WireError):
        wire_loads(text)
