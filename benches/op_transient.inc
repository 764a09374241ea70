* Operating points of the whole channel by a transient from rest (ngspice's optran), for the
* .control section of every channel bench. Plain Newton iteration from zero fails on the
* channel, and a point reached by gmin or source stepping does not continue to the next point
* of a dc sweep: every operating point and every sweep point went through the whole ladder
* (gmin, true gmin, source stepping, then a transient), 9,198 iterations and 46 s at tt.
* A 10 us transient with 100 ns steps, started from rest with the sources at full value, takes
* about 600 iterations. At code 32 (100000), where these benches run, its end point agrees
* with that of a 30 or 40 us run to 0.23 uV input-referred at tt and 0.17 uV at ss. At the end
* codes a start from rest settles more slowly (70 uV off at code 63 after 10 us), so the trim
* sweep, which starts at code 0, sets 20 us after this file. doc/notes/operating-point.rst has
* the runs. Not for decks with a DC loop through a 1 F capacitor (opamp_ol, opamp_loaded),
* which a transient from rest can't settle.
optran 0 0 0 100n 10u 0
