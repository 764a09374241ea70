# slab_opamp device sizes (um), read by the schematic and layout scripts
array set p {
    bias_w 25 bias_l 0.75 bias_n 7
    tail_w 100 tail_l 0.75
    sink_w 25 sink_l 0.75
    pair_w 15 pair_l 3
    pdiode_w 25 pdiode_l 0.75 pdiode_r 4
    source_w 100 source_l 0.75
    mirror_w 10 mirror_l 0.75 mirror_r 4
    out_w 40 out_l 3.5 out_count 1
    load_w 150 load_l 0.75 load_count 4 load_n 6 ldiode_w 37.5
    rz_l 80 cc_w 42 cc_l 42
}
