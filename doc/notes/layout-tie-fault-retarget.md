# Layout: planted tie fault that no longer bites

## Seen

After the second stage shrank from 144 um by 1 um in 24 fingers to a strip well under 15 um wide, the planted layout fault nmos_tie_row, which drops the tap row under wide NMOS strips, left the own rule script passing (farthest N+ from a tie 8.0 um against 20 um).

## Cause

The fault aimed at the one wide NMOS strip of the buffer, the second stage. No NMOS strip of the redrawn buffer is wider than 15 um, so the tap row that the fault removes is never drawn for an NMOS strip.

## Fix

The fault now leaves out the P+ implant of every NMOS body tap, so each tap is drawn as N+ diffusion and ties nothing. The rule script then finds 262 N+ areas outside an NWell and one substrate tie, and fails with 260 violations. The sign-off fault check counts the fault as caught. The rule tests hold the 20 um distance itself with cases just inside and just outside it.
