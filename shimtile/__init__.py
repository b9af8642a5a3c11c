"""Layout library for the matched structures of SAR converters on SKY130."""

__version__ = "0.1.0"
