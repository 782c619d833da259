"""Post-processing of the amplifier's ngspice benches."""


class MeasurementError(Exception):
    """A figure that cannot be computed from the data at hand."""
