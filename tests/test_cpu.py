import os
import subprocess
import sys
import time
from concurrent import futures

import pytest

from vibra import spice

BURN = "import time\nwhile time.process_time() < {seconds}:\n    pass\n"


def burn(seconds):
    while time.thread_time() < seconds:
        pass


def child(seconds):
    return [sys.executable, "-c", BURN.format(seconds=seconds)]


def test_a_waited_child_is_counted():
    before = spice.cpu_seconds()
    subprocess.run(child(1.0), check=True)
    assert 1.0 <= spice.cpu_seconds() - before < 1.6


def test_children_reaped_by_wait4_in_threads_are_counted():
    def reap(seconds):
        process = subprocess.Popen(child(seconds))
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        return usage.ru_utime + usage.ru_stime

    before = spice.cpu_seconds()
    with futures.ThreadPoolExecutor(2) as pool:
        own = list(pool.map(reap, [0.5, 0.8]))
    spent = spice.cpu_seconds() - before
    assert 1.3 <= spent < 2.0
    assert all(seconds >= burnt for seconds, burnt in zip(own, [0.5, 0.8]))


def test_threads_of_this_process_are_counted():
    before = spice.cpu_seconds()
    with futures.ThreadPoolExecutor(1) as pool:
        pool.submit(burn, 0.6).result()
    assert 0.6 <= spice.cpu_seconds() - before < 0.9


# selftest stops at its device count on the stand-in netlist, before any run
@pytest.mark.parametrize("bench, burnt", [("edge_monitor", 2.0), ("pump", 2.0), ("delay_line", 2.0), ("spacing", 2.0),
                                          ("arbiter", 2.0), ("model", 2.0), ("loop", 2.0), ("selftest", 0.0)])
def test_a_bench_that_fails_prints_the_cpu_of_its_runs(tmp_path, bench, burnt):
    # an ngspice that burns 2 s of CPU and fails, so the bench stops at its first run
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!{sys.executable}\n" + BURN.format(seconds=2.0) + "raise SystemExit(1)\n")
    fake.chmod(0o755)
    for name in ("header.sp", "netlist.sp"):
        (tmp_path / name).write_text("* stand-in\n")
    (tmp_path / "run").mkdir()
    env = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_CORNER="tt", SIGNOFF_VDD="0.7",
               SIGNOFF_TEMP="25", SIGNOFF_CSCALE="1", SIGNOFF_RSCALE="1", SIGNOFF_WIRE="1.5e-16",
               SIGNOFF_HEADER=str(tmp_path / "header.sp"), SIGNOFF_NETLIST=str(tmp_path / "netlist.sp"),
               SIGNOFF_DIR=str(tmp_path / "run"))
    done = subprocess.run([sys.executable, "-m", f"vibra.{bench}"], cwd=spice.ROOT, env=env, capture_output=True,
                          text=True)
    assert done.returncode == 1 and done.stderr.strip().splitlines()[-1].startswith(f"{bench}: ")
    name, value = done.stdout.strip().splitlines()[-1].split(" = ")
    assert name == "cpu_s" and burnt <= float(value) < burnt + 1.6
