"""Stage times, cell counts and the final figures of one ORFS run: python3 tools/flow_record.py FLOW_WORK"""
import json
import pathlib
import re
import sys

PLATFORM = "asap7"
DESIGN = "gusedge_ctrl"
ELAPSED = re.compile(
    r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)\[h:\]min:sec\. CPU time: user ([\d.]+) sys ([\d.]+)"
)


class Missing(Exception):
    pass


def folder(work, kind):
    return pathlib.Path(work) / kind / PLATFORM / DESIGN / "base"


def read(path):
    if not path.is_file():
        raise Missing(f"{path} is missing")
    return path.read_text(errors="replace")


def stage_times(logs):
    """[(stage, wall seconds, cpu seconds)] of every log the flow finished, in flow order."""
    rows = []
    for path in sorted(logs.glob("[1-6]_*.log")):
        found = ELAPSED.findall(read(path))
        if not found:
            rows.append((path.stem, None, None))
            continue
        hours, minutes, seconds, user, system = found[-1]
        wall = int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
        rows.append((path.stem, wall, float(user) + float(system)))
    return rows


def synth_cells(reports):
    """Cell count and area of the mapped netlist from Yosys's stat with the Liberty."""
    text = read(reports / "synth_stat.txt")
    count = re.search(r"^\s*(\d+)\s+\S+\s+cells\s*$", text, re.M)
    area = re.search(r"Chip area for (?:top )?module '\\?" + DESIGN + r"':\s+([\d.]+)", text)
    if not (count and area):
        raise Missing("synth_stat.txt: no cell count and area")
    return int(count.group(1)), float(area.group(1))


def metric(metrics, key, source):
    if key not in metrics:
        raise Missing(f"{source}: no metric {key}")
    value = metrics[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise Missing(f"{source}: metric {key} is {value!r}, not a number")
    return value


def worst_slack(path):
    """Least slack over the paths of one report_checks report, in ps."""
    slacks = re.findall(r"^\s*(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)", read(path), re.M)
    if not slacks:
        raise Missing(f"{path.name}: no slack line")
    return min(float(slack) for slack in slacks)


def metrics_of(logs, stage):
    path = logs / f"{stage}.json"
    return json.loads(read(path)), path.name


def main():
    work = sys.argv[1]
    logs, reports = folder(work, "logs"), folder(work, "reports")
    failures = []

    commit = pathlib.Path(work) / "commit.txt"
    print(f"run of commit {read(commit).strip() if commit.is_file() else 'unknown'} in {work}")

    # STAGES
    print("\nstage, wall_seconds, cpu_seconds")
    total_wall = total_cpu = 0.0
    for stage, wall, cpu in stage_times(logs):
        if wall is None:
            print(f"{stage}, unfinished, unfinished")
            failures.append(f"{stage} did not finish")
            continue
        total_wall += wall
        total_cpu += cpu
        print(f"{stage}, {wall:.1f}, {cpu:.1f}")
    print(f"finished stages, {total_wall:.1f}, {total_cpu:.1f}")

    # FIGURES
    # Each figure is printed only when the flow's own file gives it; otherwise the record fails.
    figures = [
        ("synth_cells", lambda: synth_cells(reports)[0]),
        ("synth_area_um2", lambda: synth_cells(reports)[1]),
        # Routed cells without fillers; taps, ties, buffers and clock cells included
        ("route_cells", lambda: metric(*final_metrics(logs, "finish__design__instance__count__stdcell"))),
        ("route_area_um2", lambda: metric(*final_metrics(logs, "finish__design__instance__area__stdcell"))),
        ("route_tap_cells", lambda: metric(*final_metrics(logs, "finish__design__instance__count__class:tap_cell"))),
        ("route_tie_cells", lambda: metric(*final_metrics(logs, "finish__design__instance__count__class:tie_cell"))),
        ("route_buffers", lambda: metric(*final_metrics(logs, "finish__design__instance__count__class:timing_repair_buffer"))),
        ("route_violations", lambda: metric(*route_metrics(logs, "detailedroute__route__drc_errors"))),
        ("setup_slack_ps_slow", lambda: worst_slack(reports / "corner_setup_slow.rpt")),
        ("hold_slack_ps_fast", lambda: worst_slack(reports / "corner_hold_fast.rpt")),
        ("setup_slack_ps_both_corners", lambda: metric(*final_metrics(logs, "finish__timing__setup__ws"))),
        ("hold_slack_ps_both_corners", lambda: metric(*final_metrics(logs, "finish__timing__hold__ws"))),
    ]
    print()
    for name, get in figures:
        try:
            print(f"{name} = {get()}")
        except (Missing, json.JSONDecodeError) as error:
            print(f"{name} = missing ({error})")
            failures.append(name)

    if failures:
        print(f"\nflow record incomplete: {', '.join(failures)}")
        return 1
    return 0


def route_metrics(logs, key):
    metrics, source = metrics_of(logs, "5_2_route")
    return metrics, key, source


def final_metrics(logs, key):
    metrics, source = metrics_of(logs, "6_report")
    return metrics, key, source


if __name__ == "__main__":
    sys.exit(main())
