# ============================================================================
# __init__.py  Cinra bit-by-bit link model
# ============================================================================
import os

# One BLAS thread a process, because many benches run at once and idle BLAS
# threads that spin on a full machine multiply the CPU time.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from . import _numba  # noqa: F401  fails at once without numba
