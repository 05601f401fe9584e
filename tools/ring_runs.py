import argparse
import pathlib
import resource
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from benches import spicerun  # noqa: E402
from model import params  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model's ring sweep alone at one corner and capacitor scale.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cscale", type=float, default=None, help="default: the corner's own")
    parser.add_argument("--bands", default=None, help="band codes, comma-separated (default: every band)")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    cscale = params.corner_values(args.corner)["cscale"] if args.cscale is None else args.cscale
    bands = None if args.bands is None else [int(band) for band in args.bands.split(",")]
    folder = pathlib.Path(args.folder or ROOT / "build" / "ring_curves" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()
    try:
        curves, vdd = params.ring_curves(cscale, args.corner, folder, bands)
    except (params.ParameterError, spicerun.SimulationError) as error:
        print(f"ring sweep failed: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# corner {args.corner}, VDD {vdd:g} V, cscale {cscale:g}")
    for band, rows in curves.items():
        for vctrl, frequency in rows:
            print(f"band {band}: VCTRL {vctrl:.4f} V, {frequency / 1e9:.5f} GHz")
    print(f"ngspice_cpu_seconds = {used.ru_utime + used.ru_stime:.1f}, wall_seconds = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
