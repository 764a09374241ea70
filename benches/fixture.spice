* Channel surroundings shared by the benches: bridge, REF, code bits, load, sampling gate

* Each deck brings its own supply source on node sup, its sampling clock on node ck,
* and the sources vsigp (bp to inp) and vsign (bn to inn) that carry its signal
.param vref=0.9 code=32 xb=0 dcm=0
rsup sup vdda 1

* reference pin through 10 Ohm; with reflate=1 REF rises from 0 V at tlate (start-up bench)
.param reflate=0 tlate=0
vrefsrc refs refl {vref}
vreflate refl 0 pwl(0 {-vref*reflate} {tlate+1n} {-vref*reflate} {tlate+1u} 0)
rref refs ref 10

* bridge of four 3 kOhm arms on the supply, vd = vdd * xb, 1.5 kOhm at each input;
* dcm lifts both ends of the bridge to move the common mode. The excitation and the code
* inverters' supply follow node sup without loading it, so they ramp with the supply in
* the start-up bench and the supply current stays the channel's own
esup supcopy 0 sup 0 1
vexc exc supcopy {dcm}
vbot bot 0 {dcm}
rb1 exc bp {3k*(1-xb)}
rb2 bp bot {3k*(1+xb)}
rb3 exc bn {3k*(1+xb)}
rb4 bn bot {3k*(1-xb)}

* code bits through kit inverters from their complements c0 to c5, which code_dc.spice
* or code_stair.spice drives
edig dig 0 sup 0 1
xinv0 c0 0 0 dig dig b0 sky130_fd_sc_hd__inv_1
xinv1 c1 0 0 dig dig b1 sky130_fd_sc_hd__inv_1
xinv2 c2 0 0 dig dig b2 sky130_fd_sc_hd__inv_1
xinv3 c3 0 0 dig dig b3 sky130_fd_sc_hd__inv_1
xinv4 c4 0 0 dig dig b4 sky130_fd_sc_hd__inv_1
xinv5 c5 0 0 dig dig b5 sky130_fd_sc_hd__inv_1

* 10 pF load and the 4 pF SAR sampling capacitor behind a transmission gate
xcload out 0 sky130_fd_pr__cap_mim_m3_1 W=59 L=59 MF=1
xckinv1 ck 0 0 dig dig smpn sky130_fd_sc_hd__inv_1
xckinv2 smpn 0 0 dig dig smp sky130_fd_sc_hd__inv_1
xtgn out smp samp 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgp out smpn samp dig sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsamp samp 0 sky130_fd_pr__cap_mim_m3_1 W=37.5 L=37.5 MF=1
