* SLAB overdrive: VGS - VT of the source-end device of each matched group, closed channel
.include fixture.spice
.include code_dc.spice
.include ../spice/slab_channel.spice
.param vdd=1.8

vsup sup 0 {vdd}
vck ck 0 {vdd}
vsigp bp inp 0
vsign bn inn 0
xch vdda 0 inp inn ref out b0 b1 b2 b3 b4 b5 slab_channel

* A series stack behaves as one long device whose VGS is that of its source-end member, so
* that member stands for the group; degeneration is the drop on the group's own resistor
* (RD for the G4 sources, RM for the G5 mirror), taken at A1. Device names are the
* schematic's, so the bench runs with --schematic as a record, not as a row. The source-end
* index is the stack length in xschem/opamp_sizes.tcl (MSA_4 for pdiode_n, MMA1_8 for
* mirror_n, MT_7 and MBD_7 for bias_n, MLO1_6 for load_n); a stale index stops the run with
* an unknown device.
.control
.include op_transient.inc
op
let g1_pair_a1_mv = 1000*(abs(@m.xch.xcore.xa1.xma_1.msky130_fd_pr__nfet_01v8_lvt[vgs]) - abs(@m.xch.xcore.xa1.xma_1.msky130_fd_pr__nfet_01v8_lvt[vth]))
let g1_pair_a1_ua = 1e6*abs(@m.xch.xcore.xa1.xma_1.msky130_fd_pr__nfet_01v8_lvt[id])
print g1_pair_a1_mv g1_pair_a1_ua
let g1_pair_a3_mv = 1000*(abs(@m.xch.xcore.xdiff.xa3.xma_1.msky130_fd_pr__nfet_01v8_lvt[vgs]) - abs(@m.xch.xcore.xdiff.xa3.xma_1.msky130_fd_pr__nfet_01v8_lvt[vth]))
let g1_pair_a3_ua = 1e6*abs(@m.xch.xcore.xdiff.xa3.xma_1.msky130_fd_pr__nfet_01v8_lvt[id])
print g1_pair_a3_mv g1_pair_a3_ua
let g4_source_mv = 1000*(abs(@m.xch.xcore.xa1.xmsa_4.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xch.xcore.xa1.xmsa_4.msky130_fd_pr__pfet_01v8[vth]))
let g4_source_ua = 1e6*abs(@m.xch.xcore.xa1.xmsa_4.msky130_fd_pr__pfet_01v8[id])
print g4_source_mv g4_source_ua
let g5a_cascode_mv = 1000*(abs(@m.xch.xcore.xa1.xmca.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xch.xcore.xa1.xmca.msky130_fd_pr__pfet_01v8_lvt[vth]))
let g5a_cascode_ua = 1e6*abs(@m.xch.xcore.xa1.xmca.msky130_fd_pr__pfet_01v8_lvt[id])
print g5a_cascode_mv g5a_cascode_ua
let g5_mirror_mv = 1000*(abs(@m.xch.xcore.xa1.xmma1_8.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xch.xcore.xa1.xmma1_8.msky130_fd_pr__nfet_01v8[vth]))
let g5_mirror_ua = 1e6*abs(@m.xch.xcore.xa1.xmma1_8.msky130_fd_pr__nfet_01v8[id])
print g5_mirror_mv g5_mirror_ua
let g6_tail_mv = 1000*(abs(@m.xch.xcore.xa1.xmt_7.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xch.xcore.xa1.xmt_7.msky130_fd_pr__nfet_01v8[vth]))
let g6_tail_ua = 1e6*abs(@m.xch.xcore.xa1.xmt_7.msky130_fd_pr__nfet_01v8[id])
print g6_tail_mv g6_tail_ua
let g6_bias_diode_mv = 1000*(abs(@m.xch.xcore.xa1.xmbd_7.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xch.xcore.xa1.xmbd_7.msky130_fd_pr__nfet_01v8[vth]))
let g6_bias_diode_ua = 1e6*abs(@m.xch.xcore.xa1.xmbd_7.msky130_fd_pr__nfet_01v8[id])
print g6_bias_diode_mv g6_bias_diode_ua
let g6_bias_mirror_mv = 1000*(abs(@m.xch.xcore.xbias.xmpd_1.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xch.xcore.xbias.xmpd_1.msky130_fd_pr__pfet_01v8_lvt[vth]))
let g6_bias_mirror_ua = 1e6*abs(@m.xch.xcore.xbias.xmpd_1.msky130_fd_pr__pfet_01v8_lvt[id])
print g6_bias_mirror_mv g6_bias_mirror_ua
let output_stage_mv = 1000*(abs(@m.xch.xcore.xa1.xmo_1.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xch.xcore.xa1.xmo_1.msky130_fd_pr__nfet_01v8[vth]))
let output_stage_ua = 1e6*abs(@m.xch.xcore.xa1.xmo_1.msky130_fd_pr__nfet_01v8[id])
print output_stage_mv output_stage_ua
let output_load_mv = 1000*(abs(@m.xch.xcore.xa1.xmlo1_6.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xch.xcore.xa1.xmlo1_6.msky130_fd_pr__pfet_01v8[vth]))
let output_load_ua = 1e6*abs(@m.xch.xcore.xa1.xmlo1_6.msky130_fd_pr__pfet_01v8[id])
print output_load_mv output_load_ua
let g9_unit_mv = 1000*(abs(@m.xch.xcore.xdac.xmu0_3.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xch.xcore.xdac.xmu0_3.msky130_fd_pr__pfet_01v8[vth]))
let g9_unit_ua = 1e6*abs(@m.xch.xcore.xdac.xmu0_3.msky130_fd_pr__pfet_01v8[id])
print g9_unit_mv g9_unit_ua
let g10_attenuator_mv = 1000*(abs(@m.xch.xcore.xdac.xmna1_14.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xch.xcore.xdac.xmna1_14.msky130_fd_pr__nfet_01v8[vth]))
let g10_attenuator_ua = 1e6*abs(@m.xch.xcore.xdac.xmna1_14.msky130_fd_pr__nfet_01v8[id])
print g10_attenuator_mv g10_attenuator_ua
let g10_output_mv = 1000*(abs(@m.xch.xcore.xdac.xmnao_14.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xch.xcore.xdac.xmnao_14.msky130_fd_pr__nfet_01v8[vth]))
let g10_output_ua = 1e6*abs(@m.xch.xcore.xdac.xmnao_14.msky130_fd_pr__nfet_01v8[id])
print g10_output_mv g10_output_ua
let g11_beta_mv = 1000*(abs(@m.xch.xcore.xbias.xmb1.msky130_fd_pr__nfet_01v8_lvt[vgs]) - abs(@m.xch.xcore.xbias.xmb1.msky130_fd_pr__nfet_01v8_lvt[vth]))
let g11_beta_ua = 1e6*abs(@m.xch.xcore.xbias.xmb1.msky130_fd_pr__nfet_01v8_lvt[id])
print g11_beta_mv g11_beta_ua
let g4_drop_mv = 1000*(v(vdda) - v(xch.xcore.xa1.rsa))
let g5_drop_mv = 1000*v(xch.xcore.xa1.mma1)
print g4_drop_mv g5_drop_mv
.endc
.end
