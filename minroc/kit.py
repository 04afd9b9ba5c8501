# ============================================================================
# kit.py   Files of the sky130A kit under PDK_ROOT
# ============================================================================

import os
import sys
from pathlib import Path

KIT = "sky130A"


def kit_file(relative):
    """Path of a file inside sky130A, or exit with a message where it is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit(f"PDK_ROOT is not set; it must name the folder that holds {KIT}")
    path = Path(root) / KIT / relative
    if not path.is_file():
        sys.exit(f"{path} does not exist")
    return path
