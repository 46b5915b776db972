"""Writes trip_known.txt and trip_swapped.txt, a triangle sweep with trip points at +20 and -20 mV."""

import numpy as np

time = np.linspace(0, 2e-6, 81)
drive = np.where(time <= 1e-6, -0.1 + 0.2 * time / 1e-6, 0.1 - 0.2 * (time - 1e-6) / 1e-6)

# the output crosses 0.9 V exactly at a sample, +20 mV going up and -20 mV coming down
output = np.where(time <= 1e-6, np.clip(0.9 + (drive - 0.02) * 180, 0, 1.8),
                  np.clip(0.9 + (drive + 0.02) * 180, 0, 1.8))

for name, out in (("trip_known.txt", output), ("trip_swapped.txt", 1.8 - output)):
    with open(name, "w") as handle:
        handle.write(" time            vin             vout           \n")
        for row in zip(time, drive, out):
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + " \n")
