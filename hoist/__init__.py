"""Sizing tool for nanopower analog on SKY130."""

import os

# Pin OpenBLAS to its AVX2 kernels before numpy loads. COBYLA's steps run through BLAS, and on a host with AVX-512
# the wider kernels round differently enough to lead the search to other sizes from the same tables.
os.environ["OPENBLAS_CORETYPE"] = "Haswell"

__version__ = "0.1.0"
