# ----------------------------------------------------------------
# __init__.py: Husaro layout primitives for SKY130
# ----------------------------------------------------------------

class HusaroError(Exception):
    """Bad input or a failed tool run, with a message that names the cause."""


__version__ = "0.1.0"
