import sys
from pathlib import Path

# signoff runs this with the machine's python3, outside the project's environment
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from isthmus_slice.datapath.bits import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main())
