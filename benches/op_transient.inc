* Operating points of the whole channel by a transient from rest (ngspice's optran), for the
* .control section of every channel bench. Plain Newton iteration from zero fails on the
* channel, and a point reached by gmin or source stepping does not continue to the next point
* of a dc sweep: every operating point and every sweep point went through the whole ladder
* (gmin, true gmin, source stepping, then a transient), 9,198 iterations and 46 s at tt.
* A 20 us transient with 100 ns steps, started from rest with the sources at full value, takes
* 1,000 to 1,400 iterations. Its end point agreed with the stepped solution to 0.02 uV at the
* output at tt; at ss, 20 us and 40 us agree to 0.1 uV input-referred, 10 us to 1.2 uV.
* doc/notes/operating-point.rst has the runs. Not for decks with a DC loop through a 1 F
* capacitor (opamp_ol, opamp_loaded), which a transient from rest can't settle.
optran 0 0 0 100n 20u 0
