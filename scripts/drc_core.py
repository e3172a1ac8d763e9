#!/usr/bin/env python3
# Magic DRC markers of the drawn QVCO core
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ALLOWED = "All taps must be contacted (licon.16)"
VARACTOR_LAYER = "varactor"

# The script lists every marker of Magic's full rules by its rule and the paint under it.
MARKERS_TCL = """drc style drc(full)
load {layout}
select top cell
drc check
drc catchup
foreach {{why boxes}} [drc listall why] {{
    foreach b $boxes {{
        lassign $b x1 y1 x2 y2
        box values ${{x1}}i ${{y1}}i ${{x2}}i ${{y2}}i
        select clear
        select area
        puts "MARK|$why|[lindex [what -list] 0]"
    }}
}}
puts "MARKS DONE"
quit -noprompt
"""


class DrcError(RuntimeError):
    pass


def varactor_fingers(schematic):
    """Kit varactor instances in the schematic, each one finger."""
    text = Path(schematic).read_text()
    count = len(re.findall(r"^X\S+\s.*\bsky130_fd_pr__cap_var_lvt\b", text, re.MULTILINE))
    if not count:
        raise DrcError(f"{schematic} holds no varactor")
    return count


def judge(lines, fingers):
    """Check the marker lines: licon.16 alone, on varactor paint, one a finger. Returns the count."""
    if "MARKS DONE" not in lines:
        raise DrcError("Magic's output ends before its marker list does")
    count = 0
    for line in lines:
        if not line.startswith("MARK|"):
            continue
        parts = line.split("|")
        if len(parts) != 3:
            raise DrcError(f"unreadable marker line: {line!r}")
        _, why, paint = parts
        if why != ALLOWED:
            raise DrcError(f"a marker of another rule: {why}")
        if VARACTOR_LAYER not in paint.split():
            raise DrcError(f"a licon.16 marker on {paint or 'no paint'}, not on a varactor gate")
        count += 1
    if count != fingers:
        raise DrcError(f"{count} licon.16 markers for {fingers} varactor fingers")
    return count


def run_magic(layout):
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "markers.tcl"
        script.write_text(MARKERS_TCL.format(layout=Path(layout).resolve()))
        try:
            result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                                    cwd=folder, capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise DrcError(f"Magic did not run: {error}") from error
    return result.stdout.splitlines()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Magic's full-rule markers of the drawn core, each on a varactor gate")
    parser.add_argument("--layout", default=str(ROOT / "layout" / "qvco_core.mag"))
    parser.add_argument("--schematic", default=str(ROOT / "blocks" / "qvco_core.sp"))
    args = parser.parse_args(argv)
    try:
        fingers = varactor_fingers(args.schematic)
        print(f"drc_core: Magic full rules on {args.layout}, {fingers} varactor fingers", flush=True)
        count = judge(run_magic(args.layout), fingers)
    except (DrcError, OSError) as error:
        print(f"drc_core: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"drc_core: {count} markers, every one licon.16 on a varactor gate, one a finger", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
