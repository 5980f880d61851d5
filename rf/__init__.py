"""saulna's bench measurements."""

import os as _os

# Hold numpy's BLAS to one thread a run, or it starts one a core for fits of microseconds.
for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    _os.environ.setdefault(_v, "1")
