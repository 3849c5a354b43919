# Model: drain switches and tails counted as static

## What was seen

The model let only the input devices rotate and counted every other device of the buffer as static. At fast_hot the load-side drain switches carry 1501 nV/rtHz of input-referred flicker at 1 Hz (364 at tt), a third of the input devices' own (bench model, buffer extracted, buffer.raw split by gate net), and all of it was held against the reduction.

## Cause

The drain switches sit in series with the pair's drains and rest at zero gate-source voltage with their pair, so their traps empty at rest like those of the input devices. The tails are a third case. They stay biased and are dumped while their pair rests, so they reach the output only during the on-time and their traps are never reset.

## Fix

The bench groups every device by what rotation does to it: windowed and reset (input devices and every switch on their gates, drains or common source), windowed only (the tail sources and their steering) and static (everything else). It finds the groups from the nets of each pair, which survive extraction. A windowed-only path falls by 10 log n at low frequency. At fast_hot the ideal bound rises from about 1.6 dB to 1.83 dB with the same parameters. The mirror load still holds the reduction near 10 log(1/static share).
