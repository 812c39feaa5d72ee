import os

# one blas thread a process, set before numpy loads, because benches run side by side
# and openblas otherwise starts a thread for every core at import
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
