# Follower headroom at the fs crossing

## Failure
At fs, 70 C, 1.7 V the follower error is 21.9 mV at int = 0.15 V against 8 to 9 mV at the
locked corners, the step bench's fine step is 0.838 mV against 0.805 mV, and the coarse ratio
falls to 2.73 (`make crossings`, 2026-12-22, drawn core in the channel).

## Cause
A fast hot pfet has a low |Vth|, so the tail sits only a little above int, while a slow nfet
keeps the mirror's gate-source voltage high. The int-side input device then has about 0.1 V
from source to drain at the bottom of the staircase, at the edge of saturation, and guard sits
well above int for the first counts.

## State
Open, in the pending list. The fix is more headroom for that device, either a mirror with a
lower gate-source voltage (wider, traded against the mirror pole and the guard residual) or a
higher bottom of the staircase, which the specification fixes at 0.15 V.
