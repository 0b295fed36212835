import multiprocessing
import os
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import spice

_folder: Path | None = None


def _claim(folders) -> None:
    global _folder
    _folder = Path(folders.get())


def folder(default: Path) -> Path:
    """The run folder of this worker, or default outside a pool."""
    return _folder or Path(default)


class PoolError(Exception):
    pass


def cores() -> int:
    """Cores this process may run on. An affinity mask (taskset, a CI runner's cgroup) can leave
    fewer than os.cpu_count() reports."""
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0))
    return os.cpu_count() or 1


class Runner:
    """A pool of workers, each with its own run folder, and the count of finished simulations."""

    def __init__(self, jobs: int, progress=print, root: Path = Path("build/runs"), label: str = "wolt"):
        if jobs < 1:
            raise PoolError(f"jobs must be at least 1, not {jobs}")
        self.jobs, self.progress, self.root, self.label = jobs, progress, Path(root), label
        self.done = self.planned = 0

    def __enter__(self):
        folders = [self.root / f"worker{index}" for index in range(self.jobs)]
        for path in folders:
            spice.prepare(path)
        context = multiprocessing.get_context("fork")
        queue = context.Queue()
        for path in folders:
            queue.put(str(path))
        self.pool = ProcessPoolExecutor(self.jobs, mp_context=context, initializer=_claim, initargs=(queue,))
        return self

    def __exit__(self, *exc):
        self.pool.shutdown(cancel_futures=True)

    def run(self, function, items: list, weight=lambda item: 1) -> list:
        """function(item) for every item on the workers, in order; weight counts an item's simulations."""
        self.planned += sum(weight(item) for item in items)
        futures = {self.pool.submit(function, item): index for index, item in enumerate(items)}
        results = [None] * len(items)
        for future in as_completed(futures):
            index = futures[future]
            results[index] = future.result()
            step = weight(items[index])
            self.done += step
            if self.done % 100 < step or self.done == self.planned:
                self.progress(f"{self.label}: {self.done}/{self.planned} simulations")
        return results
