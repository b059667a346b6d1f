"""Test set-up"""

import os

# Keep BLAS on one thread before numpy loads; the channel fit slows tenfold with threads on a busy machine
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")
