# PRBS7 sweeps past ngspice's time-out

## What failed
The first `make sweeps` stopped after 25 minutes: the PRBS7 deck of range H, 46 levels of 1.1 us through the front and its comparators at an 80 ps step, ran past the deck runner's 1500 s time-out.

## Cause
A 1.25 Gb/s pattern needs four times the points of a 200 MHz sine for the same time, and the comparators' clocked latches add their own steps.

## Fix
Each sweep runs as two halves of 23 levels, each starting from zero input with a 2.1 us first level, eight decks on eight cores, with a 2400 s time-out for these decks only. The record then took 27 minutes.
