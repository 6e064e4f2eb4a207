"""CPU time of a bench process and of every child it has waited for."""

import atexit
import resource


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def _print_cpu():
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)


def report_at_exit():
    """Print cpu_s as the process ends, on a failure too, so that CI can add up every run's cost.

    ngspice's own Total elapsed time is wall clock and reads high on a loaded machine."""
    atexit.register(_print_cpu)
