# Layout: the core amplifier's Miller capacitor over the MIM area limit

## What was seen

The first drawn core amplifier failed the kit's DRC on MIM.g, which allows at most 5625 um2 for one MIM. The Miller capacitor is 89 um by 89 um (7921 um2).

## Fix

layout/rota_core_amp.py draws it as two plates of 44.5 um by 89 um in parallel. signoff's LVS adds the two plates back to one capacitor of the schematic's area, so spice/rota_core_amp.sp keeps one xcc. C_REF in the core was already eight units of 70 um by 70 um (4900 um2 each).
