# Follower tail current below its mirror ratio

## Failure
The first OTA tail was one pfet_01v8 of 8/2 mirrored from the 4/2 bias master at 1 uA. It ran
at 1.67 uA instead of 2 uA at tt.

## Cause
The kit's pfet models are binned by width, with bin edges at 1, 3, 5 and 7 um for L = 2 um. The
4 um master and an 8 um copy use different parameter sets, so the copy does not carry twice the
master's current.

## Fix
Every mirror copy of vbp is now built from unit fingers of the master's own 4/2 size: the tail,
the quench master and the column source. The follower needs 2.5 uA, which whole 1 uA fingers
cannot give, so the bias master is two 4/2 fingers sharing iref and every unit carries 0.5 uA.
The tail is five units, the quench master four and the column source ten. The power bench gives
3.49 uA of pixel supply current at tt with this tail
(`signoff sim signoff/bogtally.toml power --corner tt`, 2026-12-22, before the shaper changes).
