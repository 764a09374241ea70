* slab_top: the SLAB macro, slab_trim_reg driving the code bits of slab_channel

.include slab_channel.spice

* The register is co-simulated: the deck that uses slab_top supplies the d_cosim model
* slab_trim_reg_cosim, compiled from tb/slab_top_cosim.sv (host = {SCK SDI CS_N RST_N},
* pins = {SDO TRIM[5:0]}, MSB first). The bridges' levels follow the parameter vdd.
.subckt slab_top VDD VSS INP INN REF OUT SCK SDI CS_N RST_N SDO
.model slab_top_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model slab_top_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}

* trim register
ahost [SCK SDI CS_N RST_N] [d_sck d_sdi d_csn d_rst] slab_top_in
areg [d_sck d_sdi d_csn d_rst] [d_sdo d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] slab_trim_reg_cosim
apins [d_sdo d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] [sdoa t5 t4 t3 t2 t1 t0] slab_top_out

* SDO pad driver
xsdo1 sdoa VSS VSS VDD VDD sdon sky130_fd_sc_hd__inv_1
xsdo2 sdon VSS VSS VDD VDD SDO sky130_fd_sc_hd__inv_4

* code bits, two inverters each to keep the polarity
xb0a t0 VSS VSS VDD VDD bn0 sky130_fd_sc_hd__inv_1
xb0b bn0 VSS VSS VDD VDD B0 sky130_fd_sc_hd__inv_1
xb1a t1 VSS VSS VDD VDD bn1 sky130_fd_sc_hd__inv_1
xb1b bn1 VSS VSS VDD VDD B1 sky130_fd_sc_hd__inv_1
xb2a t2 VSS VSS VDD VDD bn2 sky130_fd_sc_hd__inv_1
xb2b bn2 VSS VSS VDD VDD B2 sky130_fd_sc_hd__inv_1
xb3a t3 VSS VSS VDD VDD bn3 sky130_fd_sc_hd__inv_1
xb3b bn3 VSS VSS VDD VDD B3 sky130_fd_sc_hd__inv_1
xb4a t4 VSS VSS VDD VDD bn4 sky130_fd_sc_hd__inv_1
xb4b bn4 VSS VSS VDD VDD B4 sky130_fd_sc_hd__inv_1
xb5a t5 VSS VSS VDD VDD bn5 sky130_fd_sc_hd__inv_1
xb5b bn5 VSS VSS VDD VDD B5 sky130_fd_sc_hd__inv_1

xch VDD VSS INP INN REF OUT B0 B1 B2 B3 B4 B5 slab_channel
.ends slab_top
