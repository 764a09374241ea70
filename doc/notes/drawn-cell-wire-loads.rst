Wire loads in drawn cells
=========================

The first LVS runs of slab_opamp and slab_gain_net failed before any matching, because their
schematics still held the estimated wire capacitors (Cwire_*), which the LVS check refuses as
ideal elements that cannot be drawn. The scripts that type out the two schematics no longer
write them. The extracted netlists carry the real wiring, and every bench of the channel
simulates these two cells from their layouts, so the estimates are not needed there. The
other cells keep their estimated loads until they are drawn.
