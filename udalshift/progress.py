from __future__ import annotations

import contextlib
import sys
import threading

from . import spice

# A group of at least this many jobs also prints a line at each tenth of them, so that a long group
# is not silent for minutes.
STEPS = 10


class Progress:
    """Lines on stderr as each group of jobs (a cell, corner and measurement) starts and ends, with
    the decks done of those planned and the cache hits. A search runs as many decks as its bracket
    needs, so the plan of a group is taken again from its own decks a finished job as its jobs end;
    when every job has ended, the decks planned are the decks done."""

    def __init__(self, title: str, groups: dict[str, tuple[int, int]], stream=None):
        self.title = title
        self.left = {group: jobs for group, (jobs, _) in groups.items()}
        self.jobs = dict(self.left)
        self.planned = {group: decks for group, (_, decks) in groups.items()}
        self.counts = {group: {} for group in groups}
        self.stream = stream or sys.stderr
        self._lock = threading.Lock()

    def _decks(self, group: str) -> int:
        return self.counts[group].get("decks", 0) + self.counts[group].get("cached", 0)

    def planned_decks(self) -> int:
        """The decks done, and for every job not ended its group's decks a finished job (the plan's
        share a job before the first one ends)."""
        out = 0
        for group, left in self.left.items():
            finished = self.jobs[group] - left
            rate = self._decks(group) / finished if finished else self.planned[group] / max(self.jobs[group], 1)
            out += self._decks(group) + round(left * rate)
        return out

    def _done(self) -> str:
        total = sum(self._decks(group) for group in self.counts)
        cached = sum(c.get("cached", 0) for c in self.counts.values())
        return f"{total} of about {self.planned_decks()} decks done, {cached} from the cache"

    def _print(self, text: str) -> None:
        print(f"{self.title}: {text}", file=self.stream, flush=True)

    @contextlib.contextmanager
    def job(self, group: str):
        """One job of a group: the group's first job prints its start, its last one its end."""
        with self._lock:
            if not self.counts[group]:
                self.counts[group]["decks"] = 0
                self._print(f"{group} started; {self._done()}")
        with spice.counting(self.counts[group]):
            yield
        with self._lock:
            self.left[group] -= 1
            jobs, done = self.jobs[group], self.jobs[group] - self.left[group]
            if jobs >= STEPS and 0 < self.left[group] and done * STEPS // jobs > (done - 1) * STEPS // jobs:
                self._print(f"{group}: {done} of {jobs} jobs done; {self._done()}")
            if self.left[group] == 0:
                own = self.counts[group]
                self._print(f"{group} done, {own.get('decks', 0)} decks run "
                            f"({own.get('analyses', 0)} analyses) and {own.get('cached', 0)} from the "
                            f"cache; {self._done()}")
