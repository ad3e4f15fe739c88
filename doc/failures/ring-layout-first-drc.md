# First drawing of the ring fails the kit's DRC

The first GDS from layout/ring.py passed LVS but failed the kit's KLayout deck in `signoff run signoff/ring.toml --only drc` (the drc check of the ring configuration) on four rules. Every finding was at a joint between pieces that were each drawn clean.

| Rule | Where | Cause | Fix |
|---|---|---|---|
| NW.e | both ends of each row of stages | the VREG tap is one strip of active along the row, and the stage's NWell ended flush with it | the top cell carries the NWell 0.4 um past each end of the row |
| TM1.a | the corner where the capacitor's top plate meets its via connector | the connector overlapped the plate by 0.62 um, so the inner corner was 1.03 um across, under the 1.64 um width | the connector now starts 1.7 um inside the plate |
| TM1.b | between the two stages of a row | the connectors of neighbouring stages faced each other 1.32 um apart | the TopVia1 island sits 0.29 um inwards of the C line, with a Metal4 jog, which leaves 1.94 um |
| TV1.d | every top plate via | the trimmed connector kept only 0.24 um of TopMetal1 around the via | 0.43 um on every side |

Adding the VSS shield tracks later (see the note on the phase node loads) put a Metal3 track 0.185 um from the Metal3 pad of the capacitor's VSS via stack (M3.b). The stack moved 0.1 um into the rail. After these changes the drc check reports no violation and the lvs check matches.
