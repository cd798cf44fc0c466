# Slow DC sweeps with the comparators on the front

## What failed
The first version of `benches/cmp_common_mode.sp` hung all seven comparators on the preamplifier and ladder. Every point of its DC sweeps fell back to gmin stepping, about 0.4 s a point, and one corner did not finish in several minutes.

## Cause
Each comparator's SR latch is bistable with clk low, and Newton's method struggled with eight of them at every point. The .nodeset of each q and qb did not help.

## Fix
The comparators draw no DC current from the preamplifier or the ladder, so the deck leaves them off the front and holds only comparator 1, alone on its own sources. A corner now runs in about 16 s.
