# slicesteer measurement code

import os

# Keep OpenBLAS to one thread before numpy loads. The scripts do no linear algebra and run
# beside the simulator, and idle BLAS threads would take cores from it.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
