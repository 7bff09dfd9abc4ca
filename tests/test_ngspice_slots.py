"""The ngspice slots are shared by every process of one checkout (signoff's two branches): with all slots held
by another process, a run waits; when they are released, it runs."""
import subprocess
import sys
import threading
import time

from digitunebank import ngspice

HOLD = """
import sys, time
from contextlib import ExitStack
from digitunebank import ngspice
with ExitStack() as st:
    for _ in range(ngspice.N_JOBS):
        st.enter_context(ngspice._slot())
    print("held", flush=True)
    time.sleep(float(sys.argv[1]))
"""


def test_slots_are_shared_across_processes(tmp_path, monkeypatch):
    monkeypatch.setenv("DTB_SLOT_DIR", str(tmp_path))
    monkeypatch.setattr(ngspice, "_SLOT_DIR", tmp_path)
    p = subprocess.Popen([sys.executable, "-c", HOLD, "3"], stdout=subprocess.PIPE, text=True)
    try:
        assert p.stdout.readline().strip() == "held"
        got = []
        t = threading.Thread(target=lambda: got.append(ngspice._slot().__enter__()))
        t0 = time.time()
        t.start()
        time.sleep(1.0)
        assert not got, "a slot was given while another process held them all"
        t.join(10)
        assert got and time.time() - t0 >= 2.0
    finally:
        p.wait(10)
