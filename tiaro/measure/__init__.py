from tiaro.measure.leak import LEAK_COLUMNS, LEAK_DATA_NAME, Leak, drive_power, lo_leak
from tiaro.measure.log import LO_PHASES, LOG_NAME, LogError, figures, positive, read_log, read_window
from tiaro.measure.margin import MAX_STEP, Margin, Verdict, margin
from tiaro.measure.speed import Speed, speed
from tiaro.measure.startup import STARTUP_COLUMNS, STARTUP_DATA_NAME, Startup, startup


def __getattr__(name):
    # importing __main__ up front would make python -m tiaro.measure warn that it runs a module already loaded
    if name == "main":
        from tiaro.measure.__main__ import main
        return main
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")
