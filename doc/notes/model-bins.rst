Device sizes outside the model bins
===================================

Two devices that simulated with the PDK's binned library failed in the sign-off runs, which
use the continuous models under libs.tech/combined. There ngspice stops with "could not find
a valid modelname".

* The pull-up of the bias start-up was one pfet_01v8 of L 40 µm. The combined models bin
  pfet_01v8 up to L 20.2 µm, so it is now two devices of L 20 µm in series.
* The output load of slab_opamp was drawn W 320 µm. It is now four separate stacks of six
  devices of W 150 µm. An earlier version used one stack with m=4, which shares a single
  mismatch draw among the four copies, so each parallel device is a separate instance.
