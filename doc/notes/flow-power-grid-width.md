# Flow: power grid needs a wider core

## Seen

The first run of the flow on rota_ring stopped in the power grid step with PDN-0185. A core of 44.64 um by 45.36 um, at 21% utilization, had too little width for the TopMetal1 straps. A second core of 56.16 um by 56.7 um still failed on TopMetal2, because the rows were cut to 52.92 um.

## Cause

The platform's grid places a pair of 2.2 um straps on TopMetal1 and TopMetal2 with a pitch of 75.6 um, starting 13.6 um inside the ring. pdngen asks for 40 um for the pair beyond that offset, so a core must be at least 53.6 um wide and tall. The second core started at 17.01 um, which is not a multiple of the 3.78 um row height, so it lost a row.

## Fix

The core is now 56.16 um wide and 60.48 um tall (16 rows), starting at 17.76 um and 18.9 um, on a die of 91.68 um by 98.28 um. The platform's grid is used unchanged. The cells fill about 17% of the core after the flow's buffers are added.
