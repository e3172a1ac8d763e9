# CPU accounting tests
import subprocess
import sys

from qpll import cpu

BURN = "import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end:\n    pass\n"


def test_a_child_that_burns_one_second_counts_about_one_second():
    start = cpu.child_seconds()
    subprocess.run([sys.executable, "-c", BURN.format(seconds=1.0)], check=True)
    spent = cpu.child_seconds() - start
    assert 0.9 < spent < 1.6


def test_report_prints_minutes_as_a_figure(capsys):
    start = cpu.child_seconds()
    subprocess.run([sys.executable, "-c", BURN.format(seconds=0.6)], check=True)
    minutes = cpu.report("bench", start)
    printed = capsys.readouterr().out
    assert 0.009 < minutes < 0.02
    assert f"cpu_minutes = {minutes:.3f}" in printed


def test_a_child_still_running_is_not_counted():
    start = cpu.child_seconds()
    child = subprocess.Popen([sys.executable, "-c", BURN.format(seconds=0.5)])
    assert cpu.child_seconds() - start < 0.3
    child.wait()
    assert cpu.child_seconds() - start > 0.4
