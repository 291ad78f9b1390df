# ==============================================================================
# bench_times.py: wall time of each bench run of a sign-off run
# ==============================================================================
import os
import sys


def main(top):
    rows = []
    for folder, _, files in os.walk(top):
        if "run.log" not in files:
            continue
        start = min(os.path.getmtime(os.path.join(folder, name)) for name in files if name.endswith(".sp"))
        stop = os.path.getmtime(os.path.join(folder, "run.log"))
        rows.append((os.path.relpath(folder, top), stop - start))
    if not rows:
        print(f"bench_times: no run folder under {top}", file=sys.stderr)
        return 1
    for name, seconds in sorted(rows):
        print(f"{name:60s} {seconds:8.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
