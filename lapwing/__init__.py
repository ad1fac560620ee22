"""lapwing-hold design and measurement code"""

import os

# Keep numerical libraries on one thread because the machine is shared with the simulators
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
