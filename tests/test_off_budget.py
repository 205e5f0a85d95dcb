import pytest

from wardref.off_budget import budget, device_name, read_table, report
from wardref.raw import RawError

LISTING = """ BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xdut.xcore.xm12_ext[0 m.xdut.xcore.xm12_ext[1 m.xdut.xstartup.xmpu.
      model xdut.xcore.xm12_ext[0]: xdut.xcore.xm12_ext[1]: xdut.xstartup.xmpu.
         id           1e-12           2e-12           -4.2e-11
"""


def test_table_pairs_devices_with_currents():
    table = read_table(LISTING)
    assert table["m.xdut.xstartup.xmpu."] == pytest.approx(-4.2e-11)
    assert len(table) == 3


def test_extensions_merge_and_largest_comes_first():
    rows = budget(read_table(LISTING))
    assert rows[0] == ("startup.mpu", pytest.approx(4.2e-11))
    assert rows[1] == ("core.m12_ext", pytest.approx(3e-12))


def test_cut_name_keeps_block_and_device():
    assert device_name("m.xdut.xrange.xmne1.m") == "range.mne1"
    with pytest.raises(ValueError):
        device_name("m.xdut.xrange")


def test_uneven_listing_is_refused():
    with pytest.raises(ValueError):
        read_table(LISTING.replace("-4.2e-11", ""))


def test_report_needs_both_tables(tmp_path, capsys):
    (tmp_path / "off_budget.txt").write_text(LISTING)
    with pytest.raises(RawError):
        report(tmp_path)
    (tmp_path / "off_budget_mode.txt").write_text(LISTING)
    report(tmp_path)
    assert "largest_active_pa = 42" in capsys.readouterr().out
