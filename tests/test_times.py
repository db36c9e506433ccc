import os

import pytest

from spiketime import times


def make_run(folder, start, stop):
    folder.mkdir(parents=True)
    first = folder / "run.sp"
    last = folder / "run.log"
    first.write_text("deck")
    last.write_text("log")
    os.utime(first, (start, start))
    os.utime(last, (stop, stop))


def test_longest_sample_of_each_corner_is_kept(tmp_path):
    make_run(tmp_path / "offset" / "typical_sample_1", 1000, 1012)
    make_run(tmp_path / "offset" / "typical_sample_2", 2000, 2030)
    make_run(tmp_path / "droop" / "fast_hot", 5000, 5007)
    result = times.bench_times(tmp_path)
    assert result[("offset", "typical")] == pytest.approx(30)
    assert result[("droop", "fast_hot")] == pytest.approx(7)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(times.TimesError):
        times.bench_times(tmp_path / "absent")
    with pytest.raises(times.TimesError):
        times.bench_times(tmp_path)
