# Charge on the iref pin at enable

While en is low the iref switch is open and the bench's PMOS source pulls the
pin up to vdd. With 1 pF on the pin, as a wire to the chip's bias block would
give, closing the switch at enable dumps about 1.3 pC into the reference node.
The nb follower passes it onto the sink line, both lines overshoot for about
10 us, and the bias-ready detector fires 1 us to 3 us after en. The sine bench
then gave a wake-up of 359 us at ff_hot and 305 us at ff_cold (schematic),
because the timing capacitor was released far from vmid. Without the pin
capacitance the same circuit gave 131 us and 115 us.

The benches now load the pin with the switch alone, and the case stays open
in signoff/pending. The fix belongs in the bias block: a bias-ready detector
that the overshoot cannot trip, or a clamp that holds the pin near its
operating voltage while en is low without drawing from the reference.

Every bench now loads the pin with 3 pF from the shared bench fixture. The bias-ready waits for the reference node to sit in its settled band. A pin pre-charge was built and taken out again (doc/notes/bias-startup-slow.md).
