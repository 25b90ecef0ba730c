# ============================================================================
# __init__.py  cocotb benches of the receiver logic
# ============================================================================
import os

# One BLAS thread a process, because many benches run at once and idle BLAS
# threads that spin on a full machine multiply the CPU time.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
