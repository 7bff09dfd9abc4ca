"""The job queue (digitunebank.jobs): one worker per core, shared by every process of a run through its address,
and the short check's benches run through a local multi-worker cluster give the in-process result.

Concurrency is measured with jobs.probe: each job writes S when it starts and E when it ends into one file and
holds its worker for a count of reads (no sleeps, no time limits); replaying the file gives the most jobs that
ran at once. Two processes meet with a ready/go handshake on their pipes, so their jobs overlap by construction."""
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest
from distributed import get_task_stream

from digitunebank import jobs, ngspice

CORNER = "tt_27_1v80"
SPINS = 4000    # reads of the probe file each job holds its worker for (a count, not a time)

# one client process: joins $DTB_SCHEDULER if set (else starts its own local cluster), waits for "go", then
# queues `n` probes into `log` and prints the workers that ran them
CLIENT = """
import json, sys
from digitunebank import jobs
log, limit, n = sys.argv[1], int(sys.argv[2]), int(sys.argv[3])
jobs.client()
print("ready", flush=True)
sys.stdin.readline()
print(json.dumps(jobs.run_all(jobs.probe, [(log, limit, {spins})] * n)), flush=True)
""".format(spins=SPINS)


@pytest.fixture
def own_queue(monkeypatch):
    """This process's default queue, started fresh (a local cluster sized by ngspice.cores()); stopped after."""
    jobs.close()
    monkeypatch.delenv(jobs.ENV, raising=False)
    yield jobs.client()
    jobs.close()


def _two_clients(tmp_path, env: dict, limit: int, n: int) -> tuple:
    """Two client processes queue n probes each at the same moment; returns (peak concurrency, workers used)."""
    log = tmp_path / "probe.log"
    log.write_text("")
    procs = [subprocess.Popen([sys.executable, "-c", CLIENT, str(log), str(limit), str(n)], env=env,
                              stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True) for _ in range(2)]
    try:
        for p in procs:
            assert p.stdout.readline().strip() == "ready"
        for p in procs:
            p.stdin.write("go\n")
            p.stdin.flush()
        ran = [json.loads(p.stdout.readline()) for p in procs]
    finally:
        for p in procs:
            p.stdin.close()
            p.wait()
    assert [p.returncode for p in procs] == [0, 0]
    return jobs.peak(str(log)), {w for r in ran for w in r}


def test_cores_follow_the_affinity_mask(monkeypatch):
    monkeypatch.delenv("DTB_JOBS", raising=False)
    monkeypatch.setattr(ngspice.os, "sched_getaffinity", lambda pid: {0, 3})
    assert ngspice.cores() == 2
    monkeypatch.setenv("DTB_JOBS", "5")
    assert ngspice.cores() == 5


def test_queue_runs_one_job_per_core(own_queue, tmp_path):
    """The default queue has cores() workers and runs exactly that many jobs at once: never more, and every core
    is used (3 waves of probes, each holding its worker for its whole count)."""
    n = ngspice.cores()
    assert len(own_queue.scheduler_info()["workers"]) == n
    log = str(tmp_path / "probe.log")
    ran = jobs.run_all(jobs.probe, [(log, n, SPINS)] * (3 * n))
    assert jobs.peak(log) == n
    assert len(set(ran)) == n


def test_two_processes_sharing_the_queue_never_exceed_cores(own_queue, tmp_path):
    """Two processes given the queue's address (as `signoff` gives its two branches): at most cores() jobs at once
    between them, and all cores used."""
    n = ngspice.cores()
    env = {**os.environ, jobs.ENV: own_queue.scheduler.address}
    top, workers = _two_clients(tmp_path, env, n, 2 * n)
    assert top == n
    assert workers <= set(own_queue.scheduler_info()["workers"])


def test_two_processes_with_queues_of_their_own_oversubscribe(tmp_path, monkeypatch):
    """The case the shared address prevents, and proof the probe sees it: two processes each starting a local
    cluster of cores() workers run more than cores() jobs at once."""
    n = ngspice.cores()
    env = {k: x for k, x in os.environ.items() if k != jobs.ENV}
    env["DTB_JOBS"] = str(n)
    top, workers = _two_clients(tmp_path, env, n, 2 * n)
    assert top > n
    assert len(workers) == 2 * n


def test_tool_runs_are_queue_jobs(own_queue, tmp_path):
    """run_tool runs the command in its folder on a worker and hands back its exit code and output."""
    with get_task_stream(own_queue) as ts:
        proc = jobs.run_tool(["sh", "-c", "pwd; echo err >&2; exit 3"], tmp_path)
    assert (proc.returncode, proc.stdout.strip(), proc.stderr.strip()) == (3, str(tmp_path.resolve()), "err")
    assert [t["worker"] for t in ts.data][0] in own_queue.scheduler_info()["workers"]


def test_a_failed_deck_raises_through_the_queue(own_queue, tmp_path):
    """A deck that does not print what it promised is a SimError on the submitting side, as before the queue."""
    deck = "* no measurement\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ngspice.SimError, match="measurement 'x' missing"):
        ngspice.run_deck(deck, tmp_path / "nomeas.sp", expect=("x",))


def _bench_set(v, out) -> list:
    """A short check's benches at tt, run as check.measure runs them (a thread pool over the benches, each bench
    queueing its decks): the band codes (two .tran decks at once), the tail-DAC sweep and the cell .ac."""
    from digitunebank.benches.cell_ac import run_cell_ac
    from digitunebank.benches.freq import run_codes
    from digitunebank.benches.tail_dac import run_tail_dac
    from digitunebank.check import TAIL_MAX
    nc, nm = v["tuning_dac"]["coarse_units"], v["tuning_dac"]["medium_cells"]
    with ThreadPoolExecutor(3) as ex:
        futs = [ex.submit(run_codes, v, CORNER, [(0, 0, TAIL_MAX), (nc, nm, TAIL_MAX)], out / "band"),
                ex.submit(run_tail_dac, v, CORNER, out / "tail"), ex.submit(run_cell_ac, v, CORNER, out / "cell")]
        return _figures([f.result() for f in futs])


def _figures(x):
    """Results without their run times."""
    if isinstance(x, dict):
        return {k: _figures(y) for k, y in x.items() if k not in ("seconds", "cpu")}   # run costs, not figures
    if isinstance(x, list):
        return [_figures(y) for y in x]
    return x


def test_benches_through_a_local_cluster_equal_in_process(v, monkeypatch):
    """The short check's tt benches with every job on a separate 2-worker local cluster given by address: the
    jobs ran on both workers (Dask's task stream) and every figure equals the in-process run's (no queue: each
    job a call in a thread of this process)."""
    from digitunebank.variant import build_dir

    jobs.close()
    monkeypatch.delenv(jobs.ENV, raising=False)
    with jobs.start_local(2) as cluster:    # not this process's queue: a cluster of its own, joined by address
        monkeypatch.setenv(jobs.ENV, cluster.scheduler_address)
        try:
            with get_task_stream(jobs.client()) as ts:
                on_cluster = _bench_set(v, build_dir(v) / "jobs_cluster")
        finally:
            jobs.close()
    who = {t["worker"] for t in ts.data}
    assert len(ts.data) == 4 and len(who) == 2, (len(ts.data), who)     # two band decks, the tail sweep, the cell

    # the in-process reference: no queue, each job a call in a thread of this process
    def in_threads(fn, arglist, priority=0):
        with ThreadPoolExecutor(len(arglist)) as ex:
            return list(ex.map(lambda a: fn(*a), arglist))
    monkeypatch.setattr(jobs, "run_all", in_threads)
    in_process = _bench_set(v, build_dir(v) / "jobs_in_process")
    assert on_cluster == in_process
    assert on_cluster[0][0]["f"] > on_cluster[0][1]["f"] > 0    # the figures are there: all banks off is fastest


@pytest.mark.parametrize("priority,first", [(jobs.TOOL_PRIORITY, True), (0, False)], ids=["tool", "deck"])
def test_tool_runs_go_before_queued_decks(monkeypatch, tmp_path, priority, first):
    """One worker, held by a job; six decks queued behind it, then one more job: at the tool runs' priority it runs
    before the decks still waiting on the scheduler, at the decks' own (0) after all of them (the queue is otherwise
    first come, first served: the case that shows this test can fail). Dask hands the first tasks of a small group
    to the worker at once (not 'root-ish' yet): those run before anything queued later, whatever its priority."""
    jobs.close()
    monkeypatch.delenv(jobs.ENV, raising=False)
    monkeypatch.setenv("DTB_JOBS", "1")
    try:
        cl = jobs.client()
        assert len(cl.scheduler_info()["workers"]) == 1
        log = tmp_path / "order.log"
        log.write_text("")
        busy = cl.submit(jobs.stamp, str(log), "busy", 20 * SPINS, pure=False)
        for _ in range(10 ** 7):     # until the worker has taken it (a count, not a time): the rest queue behind
            if "busy" in log.read_text():
                break
        decks = [cl.submit(jobs.stamp, str(log), f"deck{k}", 10, pure=False) for k in range(6)]
        tool = cl.submit(jobs.stamp, str(log), "tool", 10, pure=False, priority=priority)
        for f in [busy, *decks, tool]:
            f.result()
        order = log.read_text().split()
        assert order[0] == "busy" and sorted(order) == ["busy"] + [f"deck{k}" for k in range(6)] + ["tool"]
        # at the tool priority it overtakes the decks still queued (at least the last three), else it is last
        assert (order.index("tool") < order.index("deck3")) == first and (order[-1] == "tool") != first, order
    finally:
        jobs.close()


def test_run_tool_queues_at_the_tool_priority(monkeypatch):
    seen = {}
    monkeypatch.setattr(jobs, "run", lambda fn, *a, **kw: seen.update(fn=fn, args=a, **kw))
    jobs.run_tool(["magic", "-dnull"], ".", {"X": "1"})
    assert seen["fn"] is jobs._tool and seen["priority"] == jobs.TOOL_PRIORITY > 0
    assert seen["args"][0] == ["magic", "-dnull"] and seen["args"][2] == {"X": "1"}
