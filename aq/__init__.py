# ---------------------------------------------------------------------------
# __init__.py : arago-quad raw file reader and measurements
# ---------------------------------------------------------------------------

from aq.rawfile import Plot, RawFileError, read, read_plot
from aq.signal import MeasurementError
