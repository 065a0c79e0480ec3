# Core layout: shaper channels ran into the rows above and below

## Symptom

After the shaper's source-drain channels grew from eight to ten tracks, LVS found g12, g34 and g56 as one net.

## Cause

The rows next to the shaper array were placed a fixed ten track pitches beyond its rings. The outermost track of each channel then lay on the first track of the replica row's gate channel, and the array's g34 track shorted to the replica's g56 track.

## Fix

layout/core.tcl places the neighbouring rows from the channel's own track count, so any change of the track lists moves the rows with it.
