import atexit
import resource
import sys


def report():
    seconds = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        seconds += usage.ru_utime + usage.ru_stime
    print(f"cpu seconds with children: {seconds:.1f}", file=sys.stderr)


def report_at_exit():
    """Print the bench's CPU time, its waited-for children's included, to stderr as it exits."""
    atexit.register(report)
