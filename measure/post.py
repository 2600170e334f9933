import os
import sys
from pathlib import Path


def run(name, measure):
    """Run a bench's post script on its run folder; a missing or garbled input exits non-zero."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        measure(folder, vdd)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"{name} post: {error}")
