# ---------------------------------------------------------------------------
# post.py                 post scripts of the deck benches
# ---------------------------------------------------------------------------

import importlib
import os
import sys
from pathlib import Path

from .measure import MeasureError
from .rail import RailError, check_log
from .raw import RawError

BENCHES = {
    "pgth": "cherect.detector:pgth",
    "wake": "cherect.detector:wake",
    "idle": "cherect.detector:idle",
    "charge": "cherect.detector:charge",
    "leak": "cherect.leak:leak",
    "powerdown": "cherect.powerdown:powerdown",
    "pgnoise": "cherect.noise:pgnoise",
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m cherect.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    name = argv[0]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    module, function = BENCHES[name].split(":")
    try:
        # a deck whose operating point fell back ignored its .ic lines
        log = folder / "run.log"
        if not log.is_file():
            raise RailError(f"{log}: no simulator log to check")
        check_log(log.read_text(), log)
        getattr(importlib.import_module(module), function)(folder / f"{name}.raw")
    except (MeasureError, RawError, RailError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
