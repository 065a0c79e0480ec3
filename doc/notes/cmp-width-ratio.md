# Comparator: width-ratioed loads moved k over the corners

The first ratioed loads were one diode of w=0.3u l=30u against a copy of w=0.79u of the same length. The static threshold, taken from a DC sweep of vtri against vmid with the real bias and the gain cell (schematic), came out at x = 0.34 at tt, 0.47 at ss_cold and 0.21 at ff_cold. A separate check of the same two devices (schematic) gave a copy ratio of 2.2 at tt, 3.0 at ss_cold and 1.6 at ff_cold, so the narrow-width effect of the kit's NMOS depends on the process corner.

The loads are now identical units, and k is a count of them (two in parallel and five in series, k = 11/5). The same DC sweep then gave a static threshold between x = 0.372 and 0.379 at all five corners.
