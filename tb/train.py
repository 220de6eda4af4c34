import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

from run import build, simulate


def main():
    parser = argparse.ArgumentParser(description="One bring-up of the logic on a pulse set; writes the trained codes.")
    parser.add_argument("--pulses", type=Path, required=True, help="pulse set file written by model/pulses.py")
    parser.add_argument("--far-phase", type=float, default=0.0, help="far end's data against its forwarded clock, in UI")
    parser.add_argument("--clock-phase", type=float, default=0.0,
                        help="forwarded clock against our transmit clock, in UI later than in the runs that made the "
                             "pulse set")
    parser.add_argument("--out", type=Path, required=True, help="JSON file for the codes or the failure code")
    parser.add_argument("--ctle-long", type=int, choices=(0, 1), default=1, help="CTLE setting written before bring-up")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--weight-only", action="store_true",
                        help="trains the hybrid weight and Vs trim alone against a silent far end (CONTROL bit 12)")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "logic" / "train")
    args = parser.parse_args()

    from model.pulses import PulseError, load
    try:
        load(args.pulses)
    except PulseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    build_dir = args.work / "build"
    build("tsu_bench", build_dir, {"ENDS": 1}, always=True)
    environment = {"TSU_PULSES": str(args.pulses.resolve()), "TSU_FAR_PHASE": repr(args.far_phase),
                   "TSU_CLOCK_PHASE": repr(args.clock_phase),
                   "TSU_SEED": str(args.seed), "TSU_CTLE_LONG": str(args.ctle_long),
                   "TSU_WEIGHT_ONLY": "1" if args.weight_only else "0"}
    try:
        record = simulate("tsu_bench", {"ENDS": 1}, "test_train", build_dir, args.work / "run", environment)
    except Exception as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(record, indent=1) + "\n")
    if not record["trained"]:
        print(f"bring-up failed: failure codes {', '.join(map(str, record['failures'] or [record['failure']]))}, "
              f"{record['attempts']} attempts, {record['cycles']} cycles", file=sys.stderr)
        return 1
    print(f"trained at attempt {record['attempts']} in {record['cycles']} cycles: weight {record['weight']} taps {record['taps']} half {record['half']} "
          f"delay {record['delay']} thresholds {record['thresholds']} hyb_rp {record['hyb_rp']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
