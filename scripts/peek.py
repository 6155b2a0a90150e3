import sys
import numpy as np
d = np.loadtxt(sys.argv[1], skiprows=1)
t = d[:, 0]
names = open(sys.argv[1]).readline().split()[1:]
for tt in [2.9e-6, 3.5e-6, 5e-6, 8e-6, 12e-6, 20e-6, 40e-6, 60e-6, 80e-6, 100e-6]:
    if tt > t[-1]:
        break
    k = np.searchsorted(t, tt)
    print(f"{tt*1e6:6.1f}us", " ".join(f"{n}={d[k,i+1]:.4g}" for i, n in enumerate(names)))
