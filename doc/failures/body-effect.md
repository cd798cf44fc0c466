# Preamplifier gain scaled by the body effect

## What failed
The degenerated preamplifier was sized for a gain of 2 RL / (Rdeg + 2/gm) = 1.22 and measured 1.07 in a DC sweep at typical. The detector's source followers had a gain of about 0.84.

## Cause
The NMOS bodies were on vss. A change of source voltage then also acts through the body, so the degeneration resistor counts n times (n near 1.15 in weak inversion), and a follower's gain is about 1/n. n moves with process and temperature, so the threshold would too.

## Fix
The bodies of the preamplifier input pair and of both followers are tied to their sources, in isolated p-wells in deep n-well. The DC sweep then gave a gain of 1.207, and the followers a gain near 1. The layout must draw the deep n-well.
