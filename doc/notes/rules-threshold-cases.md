# Rules: tests blind to a wrong threshold

## What was seen

The tests of the own rule script kept passing when a threshold of the script was halved or doubled. Of the 32 such copies of the script (16 thresholds, each halved and doubled), 15 passed every test, among them every run length, every threshold of M1.f, the wide-line widths of M2.f to M5.f and TM2.bR halved, and the LU.b distance halved.

## Cause

The cases sat far from every threshold that they did not aim at. The clean case had its runs 3 to 60 um long and its tie 10 um from the N+ area, and only the spaces were narrowed, each on one side of its limit.

## Fix

The thresholds are written out in the tests, apart from the script. For each wide-metal rule of every layer (M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR), one pair of lines lies one 0.01 um step inside the width, run and space thresholds and must give exactly that rule's violation, and three more pairs each move one of the three a step outside and must give none. The LU.b test puts the far end of an N+ area 0.1 um inside and outside 20 um from its tie. Each of the 16 thresholds in a copy of the script was halved and doubled in turn, and every one of the 32 copies failed the tests.
