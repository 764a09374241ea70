* slab_channel: bias, A1 and A2 with the gain network, A3, and the trim DAC

.include slab_diffamp.spice

* Each loop has its two ends on ports here (A1O-OA, A2O-OB, A3O-OUT, TRF-TRO), so that
* the stability bench can break it, and so has each bias line (IB1-IB1L and so on), so
* that the start-up bench can measure its current; slab_channel joins them
.subckt slab_channel_open VDD VSS INP INN REF OUT B0 B1 B2 B3 B4 B5
+ A1O OA A2O OB A3O TRF TRO IB1 IB1L IB2 IB2L IB3 IB3L IBD IBDL
xbias VDD VSS IB1 IB2 IB3 IBD slab_bias

* input stages, gain 20
xa1 VDD VSS INP NA A1O IB1L TA1 TB1 slab_opamp
xa2 VDD VSS INN NB A2O IB2L TA2 TB2 slab_opamp
xgain OA NA NB OB VSS slab_gain_net

* difference stage around REF
xdiff VDD VSS OA OB REF OUT IB3L A3O TA3 TB3 slab_diffamp_open

* trim into A1's pair drains, mid-scale dummy into A2's and A3's
xdac VDD VSS REF IBDL B0 B1 B2 B3 B4 B5 TA1 TB1 TA2 TB2 TA3 TB3 TRF TRO slab_trim_dac
.ends slab_channel_open

.subckt slab_channel VDD VSS INP INN REF OUT B0 B1 B2 B3 B4 B5
xcore VDD VSS INP INN REF OUT B0 B1 B2 B3 B4 B5 OA OA OB OB OUT TRO TRO
+ IB1 IB1 IB2 IB2 IB3 IB3 IBD IBD slab_channel_open
.ends slab_channel
