import os

import pytest

from spiketime import times


def make_run(folder, start, stop, log="run.log", text="log"):
    folder.mkdir(parents=True)
    first = folder / "run.sp"
    last = folder / log
    first.write_text("deck")
    last.write_text(text)
    os.utime(first, (start, start))
    os.utime(last, (stop, stop))


def test_samples_add_up_and_the_longest_wall_is_kept(tmp_path):
    make_run(tmp_path / "offset" / "typical_sample_1", 1000, 1012)
    make_run(tmp_path / "offset" / "typical_sample_2", 2000, 2030)
    make_run(tmp_path / "droop" / "fast_hot", 5000, 5007)
    result = times.bench_times(tmp_path)
    assert result[("offset", "typical")] == {"runs": 2, "processor": pytest.approx(42), "wall": pytest.approx(30)}
    assert result[("droop", "fast_hot")]["processor"] == pytest.approx(7)


def test_command_runs_count_their_own_processor_time(tmp_path):
    text = "trim done\n" + times.PROCESSOR_LINE.format(seconds=12.0) + "\nlater\n" \
        + times.PROCESSOR_LINE.format(seconds=310.5) + "\n"
    make_run(tmp_path / "unit" / "typical", 0, 100, "command.log", text)
    entry = times.bench_times(tmp_path)[("unit", "typical")]
    assert entry["processor"] == pytest.approx(310.5)
    assert entry["wall"] == pytest.approx(100)


def test_command_without_its_processor_line_fails(tmp_path):
    make_run(tmp_path / "unit" / "typical", 0, 100, "command.log", "unit bench failed\n")
    with pytest.raises(times.TimesError, match="no processor time"):
        times.bench_times(tmp_path)
    (tmp_path / "unit" / "typical" / "command.log").write_text("processor time: many s\n")
    with pytest.raises(times.TimesError, match="cannot read"):
        times.bench_times(tmp_path)


def test_own_processor_time_grows(tmp_path):
    before = times.processor_seconds()
    sum(index * index for index in range(200000))
    assert times.processor_seconds() >= before > 0


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(times.TimesError):
        times.bench_times(tmp_path / "absent")
    with pytest.raises(times.TimesError):
        times.bench_times(tmp_path)
