class CheckError(Exception):
    """An input a check cannot read, or a run it cannot make: never a pass."""
