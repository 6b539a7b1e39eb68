class RosctankError(Exception):
    pass


class InputError(RosctankError):
    pass


class SimulationError(RosctankError):
    pass
