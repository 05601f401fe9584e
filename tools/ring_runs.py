import argparse
import pathlib
import resource
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from benches import spicerun, spur, vco  # noqa: E402
from model import params  # noqa: E402


def model_sweep(args, folder):
    cscale = params.corner_values(args.corner)["cscale"] if args.cscale is None else args.cscale
    bands = None if args.bands is None else [int(band) for band in args.bands.split(",")]
    curves, vdd = params.ring_curves(cscale, args.corner, folder, bands)
    print(f"# corner {args.corner}, VDD {vdd:g} V, cscale {cscale:g}")
    for band, rows in curves.items():
        for vctrl, frequency in rows:
            print(f"band {band}: VCTRL {vctrl:.4f} V, {frequency / 1e9:.5f} GHz")


def spur_point(args, folder):
    found = spur.operating_point(args.corner, folder)
    for attempt, pair in enumerate(found["ring_runs"]):
        for result in pair:
            print(f"kvco run {attempt}: band {result.point.band}, VDD - VCTRL {result.point.vsg:.4f} V,"
                  f" {result.frequency / 1e9:.5f} GHz, settled {result.settled * 1e9:.3f} ns")
    print(f"band {found['band']}, counts {found['counts']}, VCTRL {found['vctrl']:.4f} V,"
          f" Kvco {found['kvco'] / 1e9:.3f} GHz/V")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ring runs of one bench alone at one corner: the model's ring "
                                                 "sweep at one capacitor scale, or the spur bench's operating point.")
    parser.add_argument("which", choices=("model", "spur"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cscale", type=float, default=None, help="model: default the corner's own")
    parser.add_argument("--bands", default=None, help="model: band codes, comma-separated (default: every band)")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder or ROOT / "build" / "ring_runs" / f"{args.which}_{args.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()
    try:
        (model_sweep if args.which == "model" else spur_point)(args, folder)
    except (params.ParameterError, spur.BenchError, vco.MeasureError, spicerun.SimulationError) as error:
        print(f"ring runs failed: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_seconds = {used.ru_utime + used.ru_stime:.1f}, wall_seconds = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
