import os


def workers() -> int:
    """Cores that this process may run on, which a pinned run narrows."""
    return len(os.sched_getaffinity(0))
