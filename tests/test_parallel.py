# ============================================================================
# test_parallel.py: concurrent bench runs on synthetic jobs
# ============================================================================
import threading
import time

import pytest

from anamix.parallel import WORKERS, RunFailed, run_all


class Gauge:
    """Jobs that count how many of them run at once."""

    def __init__(self):
        self.lock = threading.Lock()
        self.running = 0
        self.peak = 0
        self.started = []

    def job(self, name, value, seconds=0.0, error=None):
        def call():
            with self.lock:
                self.started.append(name)
                self.running += 1
                self.peak = max(self.peak, self.running)
            try:
                time.sleep(seconds)
                if error:
                    raise error
                return value
            finally:
                with self.lock:
                    self.running -= 1
        return call


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_results_keep_the_mapping_order():
    gauge = Gauge()
    jobs = {f"code{code}": gauge.job(f"code{code}", 10 * code, 0.02 * (5 - code)) for code in range(6)}
    results = run_all(jobs)
    assert list(results) == list(jobs)
    assert list(results.values()) == [0, 10, 20, 30, 40, 50]


def test_empty_batch_gives_nothing():
    assert run_all({}) == {}


def test_four_at_once_and_no_more():
    # the barrier breaks unless four jobs wait on it together
    barrier = threading.Barrier(WORKERS, timeout=10)
    gauge = Gauge()

    def job(code):
        inner = gauge.job(code, code, 0.05)

        def call():
            barrier.wait()
            return inner()
        return call

    results = run_all({code: job(code) for code in range(3 * WORKERS)})
    assert list(results.values()) == list(range(3 * WORKERS))
    assert gauge.peak == WORKERS


def test_one_worker_runs_in_turn():
    gauge = Gauge()
    run_all({code: gauge.job(code, code, 0.01) for code in range(5)}, workers=1)
    assert gauge.peak == 1
    assert gauge.started == list(range(5))


def test_no_workers_fails():
    with pytest.raises(ValueError, match="workers"):
        run_all({"a": lambda: 1}, workers=0)


# ----------------------------------------------------------------------------
# failed runs
# ----------------------------------------------------------------------------

def test_failed_run_fails_the_batch():
    gauge = Gauge()
    jobs = {f"code{code}": gauge.job(f"code{code}", 1.0) for code in range(16)}
    jobs["code7"] = gauge.job("code7", None, error=RuntimeError("ngspice failed on code7/run.sp"))
    with pytest.raises(RunFailed, match=r"code7: ngspice failed") as caught:
        run_all(jobs)
    assert isinstance(caught.value.__cause__, RuntimeError)


def test_runs_not_started_are_dropped():
    gauge = Gauge()
    jobs = {"first": gauge.job("first", None, error=RuntimeError("no capture"))}
    jobs |= {code: gauge.job(code, code, 0.05) for code in range(20)}
    with pytest.raises(RunFailed, match="1 of 21 runs failed"):
        run_all(jobs, workers=1)
    assert 19 not in gauge.started


def test_runs_under_way_finish_first():
    finished = threading.Event()

    def slow():
        time.sleep(0.2)
        finished.set()
        return 1.0

    def broken():
        raise RuntimeError("Timestep too small")

    with pytest.raises(RunFailed, match="Timestep too small"):
        run_all({"slow": slow, "broken": broken}, workers=2)
    assert finished.is_set()


def test_first_failure_in_mapping_order_is_named():
    gauge = Gauge()
    jobs = {
        "ss_low":  gauge.job("ss_low", None, 0.1, RuntimeError("late failure")),
        "ff_high": gauge.job("ff_high", None, 0.0, RuntimeError("early failure")),
        "tt":      gauge.job("tt", 2.0),
    }
    with pytest.raises(RunFailed, match=r"2 of 3 runs failed.*ss_low: late failure"):
        run_all(jobs, workers=3)


def test_failure_gives_no_partial_results():
    jobs = {"good": lambda: 9.5, "bad": lambda: 1 / 0}
    with pytest.raises(RunFailed) as caught:
        run_all(jobs)
    assert isinstance(caught.value.__cause__, ZeroDivisionError)
