import os

# one BLAS thread, set before numpy loads, since the model's batched solves crawl
# when their threads share a busy machine
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"
