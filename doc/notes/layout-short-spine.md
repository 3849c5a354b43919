# Layout: Metal4 spine under the minimum area

## Seen

The first DRC run reported one M4.d error (Metal4 area under 0.144 um2) at the left edge of the cell.

## Cause

Every port got a Metal4 spine, also a port whose net has a track in one channel only. Such a spine was a 0.3 um square around its one Via3.

## Fix

Each spine reaches 0.3 um past its outer tracks, and a port on one channel only is labelled on its Metal3 track instead.
