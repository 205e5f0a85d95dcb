import pytest

from wardref import samples


def run_folder(root, name, text):
    folder = root / name
    folder.mkdir()
    (folder / "run.log").write_text(text)


def test_every_sample_is_gathered_in_order(tmp_path):
    for number in (2, 10, 1):
        run_folder(tmp_path, f"tt_active_0_sample_{number}",
                   f"vref1 = 0.12{number}\nvref2 = 0.13\nrange_diff_vref1_mv = {number}\nrange_diff_vref2_mv = -0.5\n")
    rows, missing = samples.gather(tmp_path)
    assert [row["sample"] for row in rows] == [1, 2, 10]
    assert rows[2]["range_diff_vref1_mv"] == 10
    assert not missing


def test_a_dead_sample_is_reported_missing(tmp_path):
    run_folder(tmp_path, "tt_active_1_sample_3", "vref1 = 0.12\nvref2 = 0.13\ndead operating point in the other range\n")
    rows, missing = samples.gather(tmp_path)
    assert rows[0]["range_diff_vref1_mv"] == ""
    assert "tt_active_1_sample_3: range_diff_vref1_mv" in missing


def test_a_folder_without_samples_fails(tmp_path):
    with pytest.raises(ValueError):
        samples.gather(tmp_path)
