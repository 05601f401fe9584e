import argparse
import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "logic"
PARAMS = ROOT / "tests" / "cases" / "logic_model_params.json"
CASES = ("cold_start", "steps_double_edge", "steps_fallback", "no_band_covers", "refused_values", "reference_lost",
         "power_up_without_reference", "step_after_heating", "step_after_cooling", "loss_of_lock", "lock_needs_phok",
         "mode_change", "codes_every_band_and_ratio", "choice_prefers_level_three", "phok_low_in_fallback",
         "close_retried_once")


class BenchError(RuntimeError):
    pass


def rtl_sources():
    """The package first, since Icarus reads files in order (its file name sorts first too)."""
    package = RTL / "constants.sv"
    others = sorted(path for path in RTL.glob("*.sv") if path != package)
    if not package.exists() or not others:
        raise BenchError(f"RTL missing under {RTL}")
    return [package, *others]


def need(tool):
    if shutil.which(tool) is None:
        raise BenchError(f"missing tool: {tool}")


# RESET TEST
def reset_unknowns(folder):
    need("iverilog")
    need("vvp")
    image = folder / "reset_test.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, rtl_sources()),
                               str(BENCH / "reset_test.sv")], capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError(f"reset test does not compile:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    (folder / "reset_test.log").write_text(run.stdout + run.stderr)
    return parse_reset(run.stdout, run.returncode)


def parse_reset(text, returncode=0):
    found = re.findall(r"^reset_unknown_outputs = (\d+)$", text, re.MULTILINE)
    if returncode or len(found) != 1:
        raise BenchError(f"reset test gave no single figure (exit {returncode})")
    return int(found[0])


# LOGIC BENCH
def run_bench(folder, params, cases=CASES):
    need("iverilog")
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / "sim"
    runner.build(sources=[*rtl_sources(), BENCH / "bench_top.sv"], hdl_toplevel="bench_top", build_dir=build,
                 timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    environment = {"GUSEDGE_LOGIC_PARAMS": str(params), "GUSEDGE_LOGIC_TRACE": os.environ.get("GUSEDGE_LOGIC_TRACE", ""),
                   "PYTHONPATH": os.pathsep.join([str(ROOT), str(BENCH)])}
    try:
        runner.test(test_module="bench_logic", hdl_toplevel="bench_top", build_dir=build, test_dir=BENCH,
                    testcase=None if cases == CASES else list(cases),
                    results_xml=str(results), extra_env=environment, log_file=folder / "bench.log")
    except SystemExit:
        pass  # the runner exits when a case fails; the results file says which
    return parse_results(results, cases)


def parse_results(path, cases=CASES):
    """{case: first line of its failure, or None} from cocotb's JUnit file; a case skipped or
    missing fails the bench, since a check that can't run is no pass."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"{path} missing: the simulation did not finish")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: {error}") from error
    found = {}
    for case in root.iter("testcase"):
        if case.find("skipped") is not None:
            raise BenchError(f"case {case.get('name')} was skipped")
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        message = None
        if failure is not None:
            message = (failure.get("message") or failure.text or "failed").strip().splitlines()[0]
        found[case.get("name")] = message
    missing = [name for name in cases if name not in found]
    if missing:
        raise BenchError(f"cases without a result: {', '.join(missing)}")
    return {name: found[name] for name in cases}


# MODEL PARAMETERS
def measure_params(path, folder):
    """The model's parameters at tt, measured by its own block runs, for the bench to read."""
    sys.path.insert(0, str(ROOT))
    from model import params

    values = params.measure("tt", folder / "params", jobs=2)
    values["generator"] = "make logic-params (model.params.measure at tt, benches/logic.py)"
    pathlib.Path(path).write_text(json.dumps(values, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench: Icarus reset test and the cocotb bench around the model")
    parser.add_argument("--params", type=pathlib.Path, default=PARAMS)
    parser.add_argument("--case", action="append", choices=CASES, help="run only these cases (not for sign-off)")
    parser.add_argument("--measure-params", action="store_true", help="measure the model's parameters into --params")
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()
    if args.measure_params:
        measure_params(args.params, folder)
        return 0
    try:
        if not args.params.exists():
            raise BenchError(f"{args.params} missing: make logic-params")
        unknowns = reset_unknowns(folder)
        cases = tuple(args.case) if args.case else CASES
        results = run_bench(folder, args.params, cases)
    except (BenchError, subprocess.SubprocessError, OSError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name in cases:
        print(f"case {name}: {'pass' if results[name] is None else 'FAIL'}")
    for name, message in results.items():
        if message is not None:
            # no 'name = value' in the message, so it is never read as a figure
            print(f"failed case {name}: {message.replace(' = ', '=')}")
    print(f"cost: {used.ru_utime + used.ru_stime + time.process_time():.0f} s CPU, {time.time() - start:.0f} s wall")
    print(f"reset_unknown_outputs = {unknowns}")
    print(f"failures = {sum(message is not None for message in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
