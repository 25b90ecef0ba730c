# ============================================================================
# _numba.py  numba import for the model kernels
# ============================================================================
try:
    import numba
except ImportError as error:
    raise ImportError(
        "the Cinra link model needs numba for its bit-by-bit loops; "
        "install numba (with numpy and scipy) and run again") from error

njit = numba.njit
