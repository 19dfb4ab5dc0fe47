"""Joint delay and leakage statistics for standard cells."""

__version__ = "0.1.0"

import os

# Keep numpy's BLAS on one thread unless the caller chose otherwise. Idle BLAS
# threads spin on the fits' small matrices, and a skewness fit then costs about
# ten times the CPU. This runs before any module of the package loads numpy.
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OMP_WAIT_POLICY", "passive")
