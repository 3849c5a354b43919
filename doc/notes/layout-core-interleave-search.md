# Layout: the first interleave search of the core's resistor row stopped short

## What was seen

The first version of the search that orders the units of a resistor row stopped with no balanced order for R1, R2a, R2b, R3 and R4 (9, 66, 66, 19 and 14 units and a middle dummy). It took only swaps that lowered the total of the strings' first moments.

## Cause

The even spread put every R2a unit just before an R2b unit, and the last unit of moment to move needed a swap between two strings that were never neighbours within the reach of the search. A row of even length can never balance a string of odd count, because each of its offsets from the centre is then a half-integer.

## Fix

The search also takes swaps that leave the total unchanged, drawn from a seeded generator, so it walks off such a plateau and gives the same order on every run. A row of even length with a string of odd count gets a dummy in its middle. Every string of the three resistor rows now has its first moment at exactly zero, and a review measured the spread of the core row (gaps of 14 to 22 units for R1, 3 to 15 for R3 and 7 to 19 for R4).
