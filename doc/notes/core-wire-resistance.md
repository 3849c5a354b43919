# Core: wire resistance of the interleaved strings

## What was seen

A review of the first drawn core summed the Metal3 tracks that link each resistor string across the 430 um row: 366 to 389 um a string, about 165 ohm on 0.2 um at 0.088 ohm per square, whatever the unit count. NQ2 added about 157 ohm in series with R1 and VA about 58 ohm on the Q1 side. A schematic trial with those resistances added moved the box coefficient of the core_tempco bench from 33.2 to 12.3 ppm/C at tt and 1.2 V, and from 53.5 to 14.9 ppm/C at slow_cold and 1.32 V. The extraction is C only, so no bench saw it.

## Cause

Interleaving spreads every string over the whole row, so each string carries about one row length of link. That is 1.3% of R1 (12.8 k) but only 0.18% of R2, so the wire changes the ratio that sets the slope of VREF. The per-unit parts of the wiring (vias, heads, straps) scale with the unit count and keep the ratios.

## Fix

Every net of the resistor row, and VA, VB, NQ2, NREF and VREF, is drawn with 1.5 um tracks and spines, with a grid of vias where a wide track meets a wide spine. The diode lines of the HBT array are 0.45 um wide and their Metal5 joins 1 um. The planned tracks now give about 22 ohm a string and 26 ohm more on NQ2. The same schematic trial with 48 ohm on R1 and 22 ohm on R2a, R2b, R3 and R4 gave 28.35 against 33.19 ppm/C at tt and 1.2 V and 49.13 against 53.50 ppm/C at slow_cold and 1.32 V, so the signed-off figures, which leave the wire out, are the higher ones by about 4.5 ppm/C. Magic's rc extraction of the core was tried once and held resistors of 0.6 to 170 MOhm inside VA, VB, NREF and VSS, which no drawn wire has, so it is not used.
