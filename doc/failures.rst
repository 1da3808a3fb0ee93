Design failures
===============

Each entry gives what failed, its cause and the fix that is now in the design.

DAC most significant bit short of current at ss_cold
----------------------------------------------------

With 1 um NMOS steering switches, the 40 uA of bit 5 could not pass at ss_cold and 1.08 V,
where the switch has only 0.73 V of gate drive above a source at 0.35 V. The unit's drain rose to
1.0 V, its PMOS left saturation, and the full-scale current fell from 79 uA to 58 uA. The switch
width now follows the bit weight (0.5 um up to bit 2, then 1, 2 and 4 um), which holds every unit's
drain near 0.39 V.

Comparator repeated its previous decision
-----------------------------------------

The first comparator drove a NAND set-reset latch straight from the StrongARM outputs. The NAND
stack that held the stored state loaded one latch output with a channel and the other without, so
for a 0.5 mV input the latch resolved towards its previous decision. Two inverters now isolate the
StrongARM outputs, and a NOR set-reset latch follows them. Both outputs see the same load in every
state.

Comparator preamplifier in triode
---------------------------------

With 32 kohm loads the preamplifier outputs sat near 0.76 V at tt, which left the PMOS pair with
about 0.1 V across it, and the gain fell to 1.6. The loads are now 24 kohm and the pair is 16 um by
0.5 um, which gives a gain of 6 to 7.5 over the corners with the latch inputs near 0.55 V.
