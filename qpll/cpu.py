# CPU time of a bench's simulations
import resource


def child_seconds():
    """User plus system time of every child process that has ended and been waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def report(bench, start=0.0):
    """Print the CPU minutes of the bench's simulations since start, as a line and as a figure."""
    minutes = (child_seconds() - start) / 60
    print(f"{bench}: simulations took {minutes:.2f} CPU minutes (getrusage of the child processes)", flush=True)
    print(f"cpu_minutes = {minutes:.3f}", flush=True)
    return minutes
