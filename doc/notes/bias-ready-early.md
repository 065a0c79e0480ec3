# Park released before vmid settled

With a 0.25 pF detector capacitor, bias-ready came 1.2 us after en in the bias
bench at tt, because the follower boosts overshoot both lines for about 10 us
and the detector's pull-up then carries many times Iu. In the whole circuit the
park switch let go of the timing capacitor while vmid was still rising with the
3.5 pF of the parked node on it. At ff_hot vtri was left about 0.4 V below vmid
and climbed at Ich for 250 us before the first turn, so the sine bench gave a
wake-up of 305 us against the specification's 300 us.

The detector capacitor is now 0.67 pF (26 um by 26 um). The bias bench gives
bias-ready 40 us after en at tt, and the sine bench gives a wake-up of 130 us
at tt, 141 us at ff_hot and 160 us at ss_cold (schematic). The delay still
rests on the overshoot, so it is not a measure of the lines being settled; a
detector that compares vmid with its own replica would be the proper fix.
