# Shaper zero: the split budget was too low

## Failure

The shaper_zero row (sigma of the core's zero over 16 samples at tt, at most
0.5 mV) gave 0.64 mV on the drawn core, while the split runs of the budget
summed to 0.47 mV. The gap was put down to the extracted core's own draw.

## Runs

Every run below is `signoff sim signoff/rutsine.toml shaper --corner tt
--schematic` with its 16 fixed samples, on the schematic with the sink line's
follower, which was later taken out and touches no matched group. The split runs turn mismatch off (mm_ok=0) in every MOS but the ones
named, in a throw-away copy of the tree.

| Mismatch on | Sigma of the zero (mV) |
|---|---|
| every device, seed 1 | 0.77 |
| every device, seed 2 | 0.57 |
| every device, seed 3 | 0.87 |
| every device before the follower, seed 1 | 0.83 |
| gain cell and shaper | 0.77 |
| gain cell and shaper without the sink stacks | 0.72 |
| gain cell and the sink stacks | 0.31 |
| gain cell | 0.22 |
| translinear M1 to M6 | 0.35 |
| forcing sinks N1 and N4 | 0.26 |
| duplicates M5d and M6d | 0.20 |
| well followers M7 and M8 | 0.007 |
| VS rail, header, replica, tails, line follower and its load | under 0.001 |
| whole shaper | 0.42 |
| bias block | 0.03 |
| output stage | 0.002 |

## Cause

The budget's shaper term came from one split run that kept every shaper
device on and gave 0.41 mV (0.42 mV again here). Splitting the shaper further
shows five terms of 0.2 mV to 0.35 mV each, whose sum of squares is 0.57 mV,
and the whole core gives 0.57 mV to 0.87 mV over three draws. A sigma from 16
samples is known to about 18%, so a single split run is not enough to close
a budget with little margin. Adding the follower changed the order of the
draw, so the runs before and after it are not paired.

## Status

Not fixed. Bringing the core to 0.4 mV, with margin under the row, needs
about four times the area in the translinear devices, the forcing sinks, the
duplicates, the sinks and the gain pair, which the drawn core does not have.
shaper_zero stays on signoff/pending.
