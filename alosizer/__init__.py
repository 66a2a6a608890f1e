"""alosizer: gm/ID sizing and layout of the thermal sigma-delta readout."""

__version__ = "0.1.0"
