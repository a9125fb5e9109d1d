# ----------------------------------------------------------------
# __init__.py: gm/ID sizing tables for SKY130 devices
# ----------------------------------------------------------------

from husaro.sizing.gmid import (CORNERS, DEVICES, TEMPERATURES, build, lookup, read_table, sweep,
                                table_path)

__all__ = ["CORNERS", "DEVICES", "TEMPERATURES", "build", "lookup", "read_table", "sweep", "table_path"]
