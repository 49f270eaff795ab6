#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# tdc_post.py  tdc bench: figures from the deck's log
# ----------------------------------------------------------------------------------------------
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from angletick.tdc_transfer import TransferError, figures  # noqa: E402


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    undecided = []
    try:
        with open(path) as fh:
            f = figures(fh.read(), undecided)
    except (OSError, TransferError) as exc:
        print(f"tdc_post: {exc}", file=sys.stderr)
        return 1
    for name, value in f.items():
        print(f"{name} = {value:.6g}")
    for reason in undecided:
        print(f"tdc_post: not decided: {reason}", file=sys.stderr)
    return 1 if undecided else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
