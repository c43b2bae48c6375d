import argparse
import math
import sys

from tiaro.measure.leak import LEAK_DATA_NAME, lo_leak
from tiaro.measure.log import LogError
from tiaro.measure.margin import margin
from tiaro.measure.speed import speed
from tiaro.measure.startup import STARTUP_DATA_NAME, startup


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tiaro.measure")
    readers = parser.add_subparsers(dest="reader", required=True)
    timing = readers.add_parser("speed", help="transient seconds per simulated ns of one ngspice run")
    timing.add_argument("run", help="run folder or its log")
    timing.add_argument("--length", default="sim_ns", help="figure that holds the simulated ns")
    leak = readers.add_parser("lo_leak", help="LO leakage, baseband offsets and LO power of one lo_leak run")
    leak.add_argument("run", help="run folder or its log")
    leak.add_argument("--data", default=LEAK_DATA_NAME, help="wrdata file in the run folder")
    start = readers.add_parser("startup", help="LO divider start-up, quadrature, duty and swing of one startup run")
    start.add_argument("run", help="run folder or its log")
    start.add_argument("--data", default=STARTUP_DATA_NAME, help="wrdata file in the run folder")
    sweep = readers.add_parser("margin", help="highest 2xLO frequency that the LO divider divides, from a sweep "
                                              "of startup runs")
    sweep.add_argument("runs", nargs="+", metavar="run", help="run folder or its log, one per 2xLO frequency")
    sweep.add_argument("--nominal", type=float, default=4880e6, metavar="HZ", help="nominal 2xLO frequency")
    arguments = parser.parse_args(argv)
    if arguments.reader == "margin" and not (math.isfinite(arguments.nominal) and arguments.nominal > 0):
        sweep.error("--nominal must be a positive frequency in Hz")
    try:
        if arguments.reader == "speed":
            result = speed(arguments.run, arguments.length)
            lines = [f"tran_s = {result.seconds:.6g}", f"s_per_ns = {result.seconds_per_ns:.6g}"]
        elif arguments.reader == "lo_leak":
            result = lo_leak(arguments.run, arguments.data)
            lines = [
                f"lo_leak_dbm = {result.leak_dbm:.6g}",
                f"bb_offset_i_mv = {result.offset_i_mv:.6g}",
                f"bb_offset_q_mv = {result.offset_q_mv:.6g}",
                f"lo_power_uw = {result.lo_power_uw:.6g}",
            ]
        elif arguments.reader == "startup":
            result = startup(arguments.run, arguments.data)
            lines = [
                f"startup_cycles = {result.cycles:.6g}",
                f"quadrature_error_deg = {result.quadrature_error_deg:.6g}",
                f"error_qp_deg = {result.error_qp_deg:.6g}",
                f"error_in_deg = {result.error_in_deg:.6g}",
                f"error_qn_deg = {result.error_qn_deg:.6g}",
                f"duty_min = {result.duty_min:.6g}",
                f"duty_max = {result.duty_max:.6g}",
                f"swing_min_v = {result.swing_min_v:.6g}",
                f"window_overlap_ps = {result.window_overlap_ps:.6g}",
            ]
        else:
            result = margin(arguments.runs)
            lines = [
                f"highest_2xlo_mhz = {result.highest_hz / 1e6:.6g}",
                f"first_fail_2xlo_mhz = {result.first_fail_hz / 1e6:.6g}",
                f"margin_pct = {result.percent_over(arguments.nominal):.6g}",
            ]
    except LogError as error:
        print(f"tiaro.measure: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
