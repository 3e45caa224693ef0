# OTA tap distance

## Failure
The first OTA drawn for the resized follower (15/2 pair, five tail fingers, tail capacitor)
failed `signoff run signoff/bogtally_core.toml --only drc` in Magic's full rules with two
LU.3 errors, "P-diff distance to N-tap must be < 15.0um", at the two strips of the vbp decap.
The KLayout deck and LVS passed.

## Cause
The tail fingers are stacked in one column with the decap on top, and the column's only n-tap
sat beside the middle finger. The decap's diffusion was about 17 um from it.

## Fix
The column now has an n-tap beside every second finger (the second and the fourth), each tied
to the vdd strip in metal1. The top tap is about 13 um from the decap, and Magic and the
KLayout deck find nothing in either block.
