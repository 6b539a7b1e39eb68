import sys


class RosctankError(Exception):
    pass


class InputError(RosctankError):
    pass


class SimulationError(RosctankError):
    pass


def exit_status(error: RosctankError) -> int:
    print(f"error: {error}", file=sys.stderr)
    return 3 if isinstance(error, SimulationError) else 2
