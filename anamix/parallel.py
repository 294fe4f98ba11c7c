# ============================================================================
# parallel.py: independent bench runs, several ngspice at once
# ============================================================================
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait

# Four single-threaded ngspice share an eight-core machine with the rest of CI.
WORKERS = 4


class RunFailed(RuntimeError):
    """One or more runs of a batch raised; the batch has no results."""


def run_all(jobs, workers=WORKERS):
    """Results of a {name: function} mapping, in its order, up to workers calls at once.

    Each function starts its own ngspice, so threads only wait on them. Give
    each function its own Testbench: run() counts on the instance without a
    lock. Once a run fails, the runs not yet started are dropped and those under
    way finish before the first failure, in mapping order, is raised.
    """
    if workers < 1:
        raise ValueError(f"workers must be 1 or more, got {workers}")
    jobs = dict(jobs)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        done, _ = wait(futures.values(), return_when=FIRST_EXCEPTION)
        if any(future.exception() is not None for future in done):
            for future in futures.values():
                future.cancel()

    failed = [(name, future.exception()) for name, future in futures.items()
              if not future.cancelled() and future.exception() is not None]
    dropped = sum(future.cancelled() for future in futures.values())
    if failed:
        name, error = failed[0]
        raise RunFailed(f"{len(failed)} of {len(jobs)} runs failed ({dropped} not started); "
                        f"first, {name}: {error}") from error
    return {name: future.result() for name, future in futures.items()}
