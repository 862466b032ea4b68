# ==============================================================================
# __init__.py   measurements for the ngspice bench scripts
# ==============================================================================


class MeasureError(Exception):
    pass
