Headroom of extracted stacks
============================

Once the core was simulated from its layout, the headroom row read −142.6 mV at ff, 85 C with
high passives, at the bottom device of A3's G5 mirror stack. Magic names the drain and source
of a symmetric device as they were drawn, so the extracted bottom device was listed source
first. The margin measurement finds the lower members of a series stack by their drain
sitting on the next member's source, and it took this device for a drain-end one, whose
triode VDS counted as a margin.

The measurement now turns each device whose vds is negative before it looks for stacks.
Note that ngspice's ``show`` prints vds, vdsat and id of a PMOS as positive numbers in normal
operation, so the sign works for both types. A test case lists a stack with its lower member
source first. The crossings of part 3 then read 63.8 to 93.9 mV.

The same change added the trim DAC to the row. Its steering switches run in triode by
design, so the bench names their gate nets (the code bits, their complements and the rails of
the fixed unit), and devices on those gates are left out.
