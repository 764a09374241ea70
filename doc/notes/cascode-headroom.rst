Cascode headroom at ff, 85 C and 1.62 V
=======================================

Failure
-------

To lower the noise, the mirror's degeneration went from two to four G7 units a stack. At ff,
85 C and 1.62 V the headroom bench then read −12 mV: A3's diode-side cascode MCB left
saturation with the bridge at −FS (schematic op-amp, ``signoff sim ... headroom --corner ff``).

Cause
-----

The cascode sits between TB, which the cascode-gate diode holds at a fixed distance under the
sources, and the mirror's diode node FB. Each unit of degeneration lifts FB by about 45 mV at
the ff current, and at 1.62 V and 85 C TB is at its lowest. The sources and the cascodes share
one budget: at ss, −40 C and 1.62 V the sources are the tight ones (about 80 mV), at ff, 85 C
and 1.62 V the cascodes.

Fix
---

The cascode-gate diode went from W 5 to W 7 µm (L 8 µm), which lifts TB a little at every
corner, and the degeneration to three units (15 kΩ, about 0.13 V at ff). Four units with
the wider diode gave 66 mV on the schematic op-amp. With three units the extracted op-amp
keeps 110.6 mV on A3's diode-side cascode at ff, 85 C, 1.62 V and 77.9 mV on A3's sources at
ss, −40 C, 1.62 V (headroom tables of the sign-off run of commit 03c300e). The headroom bench now prints
source_mv, cascode_mv, mirror_mv, mo_mv and pc_diode_mv beside margin_mv, so the split
between sources and cascodes is seen at every corner.
