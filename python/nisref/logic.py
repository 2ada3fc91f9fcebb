import json
import math
import re

RESET_FIGURES = ("reset_cases", "unreached_states", "checks", "unknown_outputs")
TIMING_CORNERS = ("slow", "fast")
CHECKS = ("max", "min")

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")


def _number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text}")
    return value


# RESET TEST

def parse_reset_log(text):
    figures = {}
    for line in text.splitlines():
        name = line.split("=", 1)[0].strip()
        if name not in RESET_FIGURES:
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\d+)\s*", line)
        if not match:
            raise ValueError(f"unparsed line: {line!r}")
        if name in figures:
            raise ValueError(f"{name} printed twice")
        figures[name] = int(match.group(2))
    missing = [name for name in RESET_FIGURES if name not in figures]
    if missing:
        raise ValueError(f"reset log lacks {', '.join(missing)}")
    return figures


def reset_unknown_outputs(results):
    """Worst count of unknown outputs over the power-up runs."""
    if not results:
        raise ValueError("no reset run")
    for result in results:
        if result["checks"] == 0 or result["reset_cases"] == 0:
            raise ValueError("a run checked no output after reset")
    worst = max(result["unknown_outputs"] for result in results)

    # A stalled search with every output known means that cases were left out
    if worst == 0 and any(result["unreached_states"] for result in results):
        raise ValueError("a state of the search was never reached")
    return worst


# FLOW REPORTS

def route_violations(metrics_text):
    """Routing and antenna violations left by detailed routing, from its metrics."""
    metrics = json.loads(metrics_text)
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ValueError(f"route metrics lack a count for {key}")
        total += value
    return total


def timing_derates(sdc_text):
    """Early and late derates that the flow's final constraints carry."""
    derates = {}
    for line in sdc_text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = re.fullmatch(rf"set_timing_derate\s+-(early|late)\s+({_NUMBER})\s*", line)
        if not match:
            raise ValueError(f"unparsed line: {line!r}")
        kind, value = match.group(1), _number(match.group(2))
        if derates.setdefault(kind, value) != value:
            raise ValueError(f"two {kind} derates")
    if set(derates) != {"early", "late"}:
        raise ValueError("the constraints lack an early or a late derate")
    return derates["early"], derates["late"]


def _sections(text):
    sections = {}
    heading = None
    for line in text.splitlines():
        if line.startswith("== "):
            heading = line[3:].strip()
            if heading in sections:
                raise ValueError(f"section {heading} appears twice")
            sections[heading] = []
        elif heading is None:
            if line.strip():
                raise ValueError(f"unparsed line: {line!r}")
        else:
            sections[heading].append(line)
    return sections


def _worst_slack(lines):
    slacks = []
    for line in lines:
        stripped = line.strip()
        if not stripped or re.fullmatch(r"-+", stripped) or re.fullmatch(r"Group\s+Slack", stripped):
            continue
        match = re.fullmatch(rf"(\S+)\s+({_NUMBER})", stripped)
        if not match:
            raise ValueError(f"unparsed line: {line!r}")
        slacks.append(_number(match.group(2)))
    if not slacks:
        raise ValueError("no slack in a section")
    return min(slacks)


def _power(lines):
    total = None
    row = rf"\s+({_NUMBER})\s+({_NUMBER})\s+({_NUMBER})\s+({_NUMBER})"
    for line in lines:
        stripped = line.strip()
        if (not stripped or re.fullmatch(r"-+", stripped)
                or re.fullmatch(r"Group\s+Internal\s+Switching\s+Leakage\s+Total", stripped)
                or re.fullmatch(r"Power\s+Power\s+Power\s+Power \(Watts\)", stripped)
                or re.fullmatch(rf"(?:{_NUMBER}%\s*)+", stripped)):
            continue
        match = re.fullmatch(rf"(\w+){row}\s+({_NUMBER})%", stripped)
        if not match or (match.group(1) not in _POWER_GROUPS and match.group(1) != "Total"):
            raise ValueError(f"unparsed line: {line!r}")
        if match.group(1) == "Total":
            if total is not None:
                raise ValueError("two power totals")
            total = (_number(match.group(5)), _number(match.group(4)))
    if total is None:
        raise ValueError("no power total")
    return total


def parse_flow_report(text):
    """Clock gates, worst slack in ns by corner and check, and power in W, from the flow's closing report."""
    sections = _sections(text)
    report = {"slack": {}}

    gates = [heading for heading in sections if heading.startswith("clock gates ")]
    units = [heading for heading in sections if heading.startswith("time unit ")]
    if len(gates) != 1 or not re.fullmatch(r"clock gates \d+", gates[0]):
        raise ValueError("no count of clock gates")
    if units != ["time unit ns"]:
        raise ValueError(f"times are not in ns: {units}")
    for heading in gates + units:
        if any(line.strip() for line in sections[heading]):
            raise ValueError(f"unparsed lines under {heading}")
    report["clock_gates"] = int(gates[0].split()[-1])

    for corner in TIMING_CORNERS:
        for check in CHECKS:
            heading = f"slack {corner} {check}"
            if heading not in sections:
                raise ValueError(f"no section {heading}")
            report["slack"][corner, check] = _worst_slack(sections[heading])

    # In DONE with recal_en low, in DONE with the divider running, and with the search clock running
    for heading, key in (("power typical", "power_w"), ("power typical recal", "recal_power_w"),
                         ("power typical search", "search_power_w")):
        if heading not in sections:
            raise ValueError(f"no section {heading}")
        report[key], leakage = _power(sections[heading])
        if report[key] < 0 or leakage < 0:
            raise ValueError("negative power")
        if key == "power_w":
            report["leakage_w"] = leakage
    return report
