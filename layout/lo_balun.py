import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core  # noqa: E402
import floorplan  # noqa: E402

if __name__ == "__main__":
    core.draw(floorplan.LO_BALUN)
