import os

VARIABLE = "LIPWEND_JOBS"  # make JOBS=N exports it


def capped(workers: int) -> int:
    """workers, but never more than LIPWEND_JOBS where it is set."""
    text = os.environ.get(VARIABLE, "").strip()
    if not text:
        return workers
    try:
        limit = int(text)
    except ValueError:
        raise ValueError(f"{VARIABLE}={text!r} is not a whole number of cores") from None
    if limit < 1:
        raise ValueError(f"{VARIABLE}={text!r} must be at least 1")
    return min(workers, limit)
