"""Leodub 10 Gb/s duobinary FFE transmitter slice"""

import os

# Keep BLAS on one thread: signoff runs many benches side by side, one core each
for _variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_variable, "1")
