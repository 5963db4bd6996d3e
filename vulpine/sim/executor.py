# ----------------------------------------------------------------------------
# executor.py  independent batches over any futures executor
# ----------------------------------------------------------------------------
import concurrent.futures
import contextlib
import functools
import multiprocessing
import os
import signal
import threading
import time

from .. import VulpineError

JOBS = "VULPINE_JOBS"

# Set in each worker of a Pool
_stop = None


class Interrupted(VulpineError):
    """An interrupt that ended a run, with what it left unfinished."""


def default_jobs():
    """ngspice processes at once: VULPINE_JOBS, or one a core that this process may use."""
    text = os.environ.get(JOBS)
    if text is None:
        return len(os.sched_getaffinity(0))
    try:
        jobs = int(text)
    except ValueError:
        jobs = 0
    if jobs < 1:
        raise VulpineError(f"{JOBS}={text!r} is not a whole number of processes of 1 or more")
    return jobs


# ----------------------------------------------------------------------------
# Local pool
# ----------------------------------------------------------------------------
def _start_worker(stop):
    # The main process alone takes an interrupt and stops the workers through
    # the event, so that a terminal's Ctrl-C does not raise inside a batch.
    global _stop
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    _stop = stop


def stopping():
    """True in a worker whose pool has been told to stop."""
    return _stop is not None and _stop.is_set()


class Pool:
    """A local process pool whose running batches can be told to stop."""

    def __init__(self, workers):
        self.event = multiprocessing.get_context().Event()
        self.pool = concurrent.futures.ProcessPoolExecutor(max_workers=workers, initializer=_start_worker,
                                                           initargs=(self.event,))

    def submit(self, function, *arguments):
        return self.pool.submit(function, *arguments)

    def stop(self):
        self.event.set()

    def shutdown(self):
        self.pool.shutdown(wait=True, cancel_futures=True)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.shutdown()


# ----------------------------------------------------------------------------
# Batches
# ----------------------------------------------------------------------------
def run_all(function, batches, executor=None, title=None, started=None):
    """Results of function over the batches, in order, on the given executor or a local pool.

    With a title, a line after each finished batch gives batches done of batches
    planned and the seconds since started. On an error or an interrupt the batches
    not yet started are cancelled and the running ones stopped before it is raised.
    """
    batches = list(batches)
    if not batches:
        return []
    if executor is None:
        with Pool(min(default_jobs(), len(batches))) as pool:
            return run_all(function, batches, pool, title, started)

    started = time.monotonic() if started is None else started
    futures, results, done = [], [None] * len(batches), 0
    try:
        futures = [executor.submit(function, batch) for batch in batches]
        order = {future: number for number, future in enumerate(futures)}
        for future in concurrent.futures.as_completed(futures):
            results[order[future]] = future.result()
            done += 1
            if title:
                print(f"{title}: {done} of {len(batches)} batches done, {time.monotonic() - started:.0f} s", flush=True)
    except KeyboardInterrupt:
        stop_all(executor, futures)
        raise Interrupted(f"{title or 'batches'}: {done} of {len(batches)} batches done, "
                          f"the other {len(batches) - done} stopped or cancelled") from None
    except BaseException:
        stop_all(executor, futures)
        raise
    return results


@contextlib.contextmanager
def batches(executor, started, step, kept):
    """run_all on the executor or a local pool, and an interrupt that names the unfinished step and what it kept."""
    pool = Pool(default_jobs()) if executor is None else None
    try:
        yield functools.partial(run_all, executor=executor or pool, started=started)
    except (Interrupted, KeyboardInterrupt) as error:
        where = f" ({error})" if isinstance(error, Interrupted) else ""
        raise Interrupted(f"{step} left unfinished{where}; {kept}") from None
    finally:
        if pool:
            pool.shutdown()


def stop_all(executor, futures):
    """Cancels the batches not started, stops the running ones and waits for them to end."""
    # A second interrupt would leave workers running, so it waits too.
    main = threading.current_thread() is threading.main_thread()
    previous = signal.signal(signal.SIGINT, signal.SIG_IGN) if main else None
    try:
        running = [future for future in futures if not future.done() and not future.cancel()]
        if hasattr(executor, "stop"):
            executor.stop()
        concurrent.futures.wait(running)
    finally:
        if main:
            signal.signal(signal.SIGINT, previous)
