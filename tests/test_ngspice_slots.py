"""The ngspice slots are shared by every process of one build root (signoff's two branches): with all slots held
by another process, a run waits; when they are released, it runs. Ordered by events, not by sleeps: the holder
keeps the slots until it is told to let go."""
import subprocess
import sys
import threading

from digitunebank import ngspice

HOLD = """
import sys
from contextlib import ExitStack
from digitunebank import ngspice
with ExitStack() as st:
    for _ in range(ngspice.N_JOBS):
        st.enter_context(ngspice._slot())
    print("held", flush=True)
    sys.stdin.readline()
print("released", flush=True)
"""


def test_slots_are_shared_across_processes(tmp_path, monkeypatch):
    monkeypatch.setenv("DTB_SLOT_DIR", str(tmp_path))
    p = subprocess.Popen([sys.executable, "-c", HOLD], stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
    try:
        assert p.stdout.readline().strip() == "held"
        tried, got = threading.Event(), []

        def take():
            tried.set()
            with ngspice._slot() as i:
                got.append((i, p.poll() is not None or released.is_set()))

        released = threading.Event()
        t = threading.Thread(target=take)
        t.start()
        tried.wait()
        assert not got, "a slot was given while another process held them all"
        released.set()
        p.stdin.write("go\n")
        p.stdin.flush()
        assert p.stdout.readline().strip() == "released"
        t.join()
        assert got and got[0][1], "the slot was given before the other process released it"
    finally:
        p.stdin.close()
        p.wait()


def test_cores_follow_the_affinity_mask(monkeypatch):
    monkeypatch.delenv("DTB_JOBS", raising=False)
    monkeypatch.setattr(ngspice.os, "sched_getaffinity", lambda pid: {0, 3})
    assert ngspice.cores() == 2
    monkeypatch.setenv("DTB_JOBS", "5")
    assert ngspice.cores() == 5
