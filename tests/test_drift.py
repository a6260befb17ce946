# ---------------------------------------------------------------------------
# test_drift.py : temperature of the drift bench's headers
# ---------------------------------------------------------------------------

import pytest

from aq import drift, trim


def test_temperature_is_replaced(cases, tmp_path):
    path = drift.header_at(cases / "header_tt.spice", -40, tmp_path / "header.spice")
    text = path.read_text()
    assert ".temp -40" in text
    assert ".temp 27" not in text
    assert ".param vdd=1.80" in text


def test_header_without_temperature_is_refused(tmp_path):
    source = tmp_path / "source.spice"
    source.write_text(".param vdd=1.80\n")
    with pytest.raises(trim.TrimError, match="0 .temp lines"):
        drift.header_at(source, 85, tmp_path / "header.spice")
