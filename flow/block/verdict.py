"""The verdict of a block run, read from OpenROAD's log and the detailed router's DRC report."""

import re
from pathlib import Path

ERROR = re.compile(r"^\[ERROR \S+\] .*")
TCL_ERROR = re.compile(r"^Error: .*")
UNROUTED = re.compile(r"^\[WARNING ODB-0232\] Net (\S+) is not routed\.")
MARK = re.compile(r"^block: (\w+)(?: (\S+))?\s*$")
BBOX = re.compile(r"^\s+bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) on Layer \S+\s*$")


class Unreadable(Exception):
    pass


def count_violations(report):
    """Counts the violations in a DRC report of detailed_route. An empty report has none."""
    path = Path(report)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise Unreadable(f"the DRC report {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise Unreadable(f"the DRC report {path} cannot be read ({error})") from None

    count = 0
    boxed = True
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            if not boxed:
                raise Unreadable(f"the DRC report {path} has a violation with no bbox before line {number}")
            count += 1
            boxed = False
        elif count and line[0].isspace():
            boxed = boxed or bool(BBOX.match(line))
        else:
            raise Unreadable(f"the DRC report {path} is garbled at line {number}")
    if not boxed:
        raise Unreadable(f"the DRC report {path} ends in a violation with no bbox")
    return count


def reasons(log, report, status=0):
    """Why the run failed, most telling first. An empty list means that it passed."""
    lines = log.splitlines()
    found = [line.strip() for line in lines if ERROR.match(line)]
    if not found:
        found = [line.strip() for line in lines if TCL_ERROR.match(line)]
    if not found and status != 0:
        found.append(f"OpenROAD exited with status {status}")
    if found:
        return found

    unrouted = [match[1] for line in lines if (match := UNROUTED.match(line))]
    found += [f"net {net} is not routed" for net in unrouted]

    marks = {}
    for line in lines:
        if match := MARK.match(line):
            marks[match[1]] = match[2]
    if marks.get("routed") == "0" and not unrouted:
        found.append("design_is_routed finds unrouted nets")

    try:
        violations = count_violations(report)
    except Unreadable as error:
        found.append(str(error))
    else:
        if violations:
            plural = "s" if violations > 1 else ""
            found.append(f"the detailed router left {violations} violation{plural}, listed in {report}")
        elif marks.get("violations") not in (None, "0"):
            found.append(f"the log counts {marks['violations']} violations but the DRC report {report} lists none")

    if "done" not in marks:
        found.append("OpenROAD stopped before the end of block.tcl")
    elif marks.get("violations") is None or marks.get("routed") is None:
        found.append("the log gives no count of violations or no routing check")
    return found
