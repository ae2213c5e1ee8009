# LVS of bl_sec1 could not read the amplifier and switches

## What happened
The first LVS run of the section stopped before comparing: the schematic of bl_sec1 has no .subckt
bl_ota.

## Cause
The section's configuration gave only cells/bl_sec1.spice as the schematic. bl_ota, bl_tg and bl_swn are
in their own files.

## Fix
The configuration lists the four files as the schematic of bl_sec1.
