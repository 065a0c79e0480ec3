# Stock power grid on a small core

The first floorplan gave sine_ctrl a 35 um core in a 70 um die. The stock
flow stopped in its power grid with PDN-0185 (insufficient width for the
TopMetal1 straps, 40 um of straps at a 13.6 um offset). The die is now
100 um by 100 um with a 65 um core, and the flow runs through with no
violation (`make ctrl`). The core is mostly fill, which has no devices, so
the area costs no leakage.
