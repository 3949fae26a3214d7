# ---------------------------------------------------------------------------
# conftest.py  one thread for numpy, model/ on the path
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

# set before numpy loads, so that results repeat from run to run
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[name] = "1"

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
