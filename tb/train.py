import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

from run import build, simulate


def main():
    parser = argparse.ArgumentParser(description="Bring-ups of the logic on a pulse set, one a forwarded-clock phase; "
                                                 "writes the trained codes.")
    parser.add_argument("--pulses", type=Path, required=True, help="pulse set file written by model/pulses.py")
    parser.add_argument("--far-phase", type=float, default=0.0, help="far end's data against its forwarded clock, in UI")
    parser.add_argument("--clock-phase", type=float, nargs="+", default=[0.0],
                        help="forwarded clock against our transmit clock, in UI later than in the runs that made the "
                             "pulse set; several phases train side by side, one end each, and the record is a list")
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
    ends = {"ENDS": len(args.clock_phase)}
    build("tsu_bench", build_dir, ends, always=True)
    environment = {"TSU_PULSES": str(args.pulses.resolve()), "TSU_FAR_PHASE": repr(args.far_phase),
                   "TSU_CLOCK_PHASE": ",".join(repr(phase) for phase in args.clock_phase),
                   "TSU_SEED": str(args.seed), "TSU_CTLE_LONG": str(args.ctle_long),
                   "TSU_WEIGHT_ONLY": "1" if args.weight_only else "0"}
    try:
        records = simulate("tsu_bench", ends, "test_train", build_dir, args.work / "run", environment)
    except Exception as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(records[0] if len(records) == 1 else records, indent=1) + "\n")
    failed = False
    for record in records:
        phase = f"at clock phase {record['clock_phase']:g} UI"
        if not record["trained"]:
            failed = True
            print(f"bring-up {phase} failed: failure codes {', '.join(map(str, record['failures'] or [record['failure']]))}, "
                  f"{record['attempts']} attempts, {record['cycles']} cycles", file=sys.stderr)
            continue
        print(f"trained {phase} at attempt {record['attempts']} in {record['cycles']} cycles: weight {record['weight']} "
              f"taps {record['taps']} half {record['half']} delay {record['delay']} thresholds {record['thresholds']} "
              f"hyb_rp {record['hyb_rp']}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
