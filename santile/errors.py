class SantileError(Exception):
    pass


class KitError(SantileError):
    pass


class ParameterError(SantileError, ValueError):
    pass


class SimulationError(SantileError):
    pass
