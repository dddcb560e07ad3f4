# ==============================================================================
# generated.py
# Writes generated files, or checks them against the committed ones
# ==============================================================================

import argparse
import sys
from pathlib import Path


def write_or_check(description, default_folder, files):
    """files maps a file name to its text. With --check, fail on any that differs."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default=default_folder)
    parser.add_argument("--check", action="store_true")
    args = parser.parse_args()
    folder = Path(args.out)
    stale = []
    for name, text in files.items():
        path = folder / name
        if args.check:
            if not path.exists() or path.read_text() != text:
                stale.append(str(path))
        else:
            folder.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    if stale:
        sys.exit("stale generated files: " + " ".join(stale))
