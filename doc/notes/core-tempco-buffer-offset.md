# Core: temperature coefficient once the buffer's offset stops drifting

## Seen

With the degenerated mirror load the tempco bench gave a worst box coefficient of 59.89 ppm/C (slow_cold, 1.32 V, buffer extracted), against 33.44 ppm/C with the bare load at the same point. At tt and 1.2 V it rose from 12.98 to 39.72 ppm/C. The limit is 80 ppm/C, so the row is met at every one of the nine points.

## Cause

VOUT is twice VREF plus the buffer's offset at the output. The bare load sat 26 mV under DA at fast_hot, and its systematic offset (-3.6 mV at fast_hot) moved by 1.4 to 2.5 mV over -40 to 85 C, against the drift of the core. The degenerated load keeps DB within 8 mV of DA, and the offset moves by 0.6 mV at most over the same range (buffer alone, schematic, nominal devices), about 8 ppm/C at VOUT, inside the 15 ppm/C share of buffer and divider in the architecture. The coefficient that the bench now shows is therefore nearly all the core's, whose share is 60 ppm/C.

## Fix

None in the buffer, whose drift is inside its share. The core's coefficient is the row core_tempco of the drawn core, which is open in signoff/pending with the undrawn core.
