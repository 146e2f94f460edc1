import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
DECK = """Conversion
.options trtol=100
.control
tran 50p 1.65u 0 50p
rusage all
.endc
.end
"""
LOG = """Total analysis time (seconds) = 35.2
Accepted timepoints = 33008
Rejected timepoints = 0
"""
BUSY = "import time\nend = time.process_time() + 0.5\nwhile time.process_time() < end:\n    pass\n"


@pytest.fixture(scope="module")
def forms():
    spec = importlib.util.spec_from_file_location("conversion_forms", ROOT / "benches/studies/conversion_forms.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_a_held_form_keeps_the_option_and_swaps_the_step(forms):
    text = forms.variant(DECK, "tran 100p 1.65u 0 100p", held=True, sparse=False)
    assert "tran 100p 1.65u 0 100p\nrusage all" in text
    assert text.count(".options trtol=100") == 1 and ".options sparse" not in text


def test_a_floating_form_drops_the_option_and_sparse_comes_before_the_control(forms):
    text = forms.variant(DECK, "tran 10p 1.65u 0 10p", held=False, sparse=True)
    assert "trtol" not in text
    assert text.index(".options sparse") < text.index(".control")


@pytest.mark.parametrize("deck", [DECK.replace("tran 50p 1.65u 0 50p\n", ""),
                                  DECK.replace(".control", ".control\ntran 1n 2n"),
                                  DECK.replace(".options trtol=100\n", "")])
def test_a_deck_without_one_tran_line_and_one_held_step_is_refused(forms, deck):
    with pytest.raises(forms.StudyError):
        forms.variant(deck, "tran 10p 1.65u 0 10p", held=False, sparse=False)


def test_a_run_reads_its_figures_and_its_cost(forms, tmp_path):
    (tmp_path / "post.log").write_text("gain_db = 14.8448\niip3_dbm = 0.283\nnote: iip2_dbm unresolved\n")
    (tmp_path / "run.log").write_text(LOG)
    figures = forms.read_run(tmp_path)
    assert figures == {"gain_db": 14.8448, "iip3_dbm": 0.283, "rejected": 0, "analysis_s": 35.2}


def test_a_refused_record_is_kept_as_such(forms, tmp_path):
    (tmp_path / "post.log").write_text("error: IM3 bin at 3 MHz is 8.8 dB above the floor\n")
    (tmp_path / "run.log").write_text(LOG.replace("= 0", "= 12"))
    figures = forms.read_run(tmp_path)
    assert figures["error"].startswith("IM3 bin at 3 MHz") and figures["rejected"] == 12


@pytest.mark.parametrize("post, log", [(None, LOG), ("gain_db = 1\n", None), ("gain_db = 1\n", "no rusage here\n")])
def test_a_run_without_its_logs_fails(forms, tmp_path, post, log):
    if post is not None:
        (tmp_path / "post.log").write_text(post)
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    with pytest.raises(forms.StudyError):
        forms.read_run(tmp_path)


def test_a_job_reads_its_cpu_and_wall_time(forms, tmp_path):
    (tmp_path / "short_50ps_tt.rusage").write_text("cpu_s = 29.512\nwall_s = 31.004\n")
    assert forms.read_usage(tmp_path / "short_50ps_tt") == {"cpu_s": 29.512, "wall_s": 31.004}


@pytest.mark.parametrize("text", [None, "cpu_s = 29.5\n", "cpu_s = 29.5\nwall_s = 3l.0\n",
                                  "cpu_s = 29.5\nwall_s = 31.0\nkilled\n", ""])
def test_a_job_without_a_readable_cpu_figure_fails(forms, tmp_path, text):
    if text is not None:
        (tmp_path / "short_50ps_tt.rusage").write_text(text)
    with pytest.raises(forms.StudyError):
        forms.read_usage(tmp_path / "short_50ps_tt")


def test_the_cpu_of_a_job_holds_its_grandchildren(forms, tmp_path):
    command = [sys.executable, "-c", f"import subprocess, sys; subprocess.run([sys.executable, '-c', {BUSY!r}])"]
    code, cpu, wall = forms.measured(command, tmp_path / "job.log")
    assert code == 0 and 0.5 <= cpu < 2 and wall > 0


def test_a_job_keeps_its_exit_code_and_its_output(forms, tmp_path):
    command = [sys.executable, "-c", "import sys; print('SIGNOFF ERROR: no such bench'); sys.exit(2)"]
    code, _, _ = forms.measured(command, tmp_path / "job.log")
    assert code == 2 and "SIGNOFF ERROR" in (tmp_path / "job.log").read_text()
