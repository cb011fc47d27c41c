# ============================================================================
# test_cpu_report.py  CPU time of bench runs
# ============================================================================
import pytest

import cpu_report


def run_folder(tmp_path, text):
    folder = tmp_path / "munas" / "spec" / "mismatch" / "ss_cold_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    (folder / "command.log.cmd").write_text("python3 benches/mismatch.py\n")
    return folder


def test_a_printed_total_counts_once(tmp_path):
    folder = run_folder(tmp_path, "cpu_trim_s = 30\ncpu_model_s = 12.5\ncpu_s = 42.5\n")
    assert cpu_report.run_cpu(folder) == pytest.approx(42.5)


def test_parts_add_up_without_a_total(tmp_path):
    folder = run_folder(tmp_path, "cpu_trim_s = 30\ncpu_tone_s = 70\nerror_pct = 0.5\n")
    assert cpu_report.run_cpu(folder) == pytest.approx(100.0)


def test_a_plain_deck_prints_its_own(tmp_path):
    folder = tmp_path / "munas" / "spec" / "gain_loop" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Note: done\ncpu_deck_s = 0.59\n")
    assert cpu_report.run_cpu(folder) == pytest.approx(0.59)


def test_a_run_that_printed_no_time(tmp_path):
    folder = run_folder(tmp_path, "error_pct = 0.5\n")
    assert cpu_report.run_cpu(folder) is None


def test_the_report_lists_runs_and_benches(tmp_path, capsys):
    run_folder(tmp_path, "cpu_s = 42.5\n")
    assert cpu_report.main(["cpu_report.py", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "ss_cold_sample_1" in output and "munas/mismatch" in output and "42.5" in output


def test_a_missing_folder_fails(tmp_path):
    assert cpu_report.main(["cpu_report.py", str(tmp_path / "none")]) == 1
