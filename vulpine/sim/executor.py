# ----------------------------------------------------------------------------
# executor.py  independent batches over any futures executor
# ----------------------------------------------------------------------------
import concurrent.futures
import os


def default_jobs():
    return max(1, int(os.environ.get("VULPINE_JOBS", len(os.sched_getaffinity(0)))))


def run_all(function, batches, executor=None):
    """Results of function over the batches, in order, on the given executor or a local process pool."""
    batches = list(batches)
    if not batches:
        return []
    if executor is not None:
        return list(executor.map(function, batches))
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(default_jobs(), len(batches))) as pool:
        return list(pool.map(function, batches))
