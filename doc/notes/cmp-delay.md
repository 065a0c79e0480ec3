# Comparator: the diode line's area sets the delay

With diode and copy units of w=0.5u l=50u, the closed loop at tt (schematic, a scratch run of the cmp testbench's circuit) peaked at 8 mV beyond the static threshold, which put x_pk at 0.50 for a static 0.41. The copy follows the falling side's current through the diode's gate line, and that line's gate capacitance against the diode's transconductance adds several microseconds to t_d. A first k of 2 + 1/7 in units of w=0.3u l=30u added ten units to the line and gave t_d = 7 us in the cmp testbench at tt.

The units are now w=0.3u l=15u, which keep the diode near 4 U_T at ff_hot in a fifth of the first area, and the fractional part of k is a 1/5 stack. The cmp testbench gives t_d of 3.0 us to 4.6 us over the corners, and k is chosen with that overshoot included.
