class KitError(Exception):
    """A kit file, variable, tool or netlist that is missing or not as expected."""


class SimulationError(Exception):
    """An ngspice run that did not give its values; the run folder, where kept, is named."""

    def __init__(self, message: str, folder=None):
        super().__init__(f"{message} (run folder {folder})" if folder else message)
        self.folder = folder


class CheckError(Exception):
    """An input a check cannot read, or a run it cannot make: never a pass."""
