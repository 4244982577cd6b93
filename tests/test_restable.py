import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from restable import TableError, coefficients, length_for, resistance

# From the kit's res_high_po model: 325 Ohm/sq over an effective width of 0.326 um, and a head
# resistor of 345.8 Ohm um over (0.326 + 0.156) um at each end with 0.247 um of body in it
KIT_SHEET_0P35 = 325.0 / 0.32615  # Ohm/um
KIT_ENDS_0P35 = 345.83 / (0.32615 + 0.1558) + 0.247 * 325.0 / 0.32615  # Ohm


@pytest.mark.parametrize("width", ["0p35", "0p69", "1p41", "2p85", "5p73"])
@pytest.mark.parametrize("corner, temp", [("typical", 27), ("low", -40), ("high", 125)])
def test_length_for_round_trip(width, corner, temp):
    for ohms in (2e3, 20e3, 120e3):
        length = length_for(width, ohms, corner, temp)
        assert resistance(width, length, corner, temp) == pytest.approx(ohms, rel=1e-3)


def test_0p35_matches_kit_model():
    sheet, ends = coefficients("0p35", "typical", 27)
    assert sheet == pytest.approx(KIT_SHEET_0P35, rel=0.05)
    assert ends == pytest.approx(KIT_ENDS_0P35, rel=0.25)


def test_unknown_width_fails():
    with pytest.raises(TableError, match="unknown width"):
        length_for("0p50", 20e3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no table"):
        length_for("0p35", 20e3, table=tmp_path / "res_high_po.csv")
