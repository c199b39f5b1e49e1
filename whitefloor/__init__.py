"""whitefloor: gm/ID sizing, netlists and layout for the chopper ICFIA on SKY130."""

__version__ = "0.1.0"
