# slab_opamp device sizes (um), read by the layout script; the schematic carries the same values
array set p {
    bias_w 25 bias_l 0.75 bias_n 7
    tail_w 100 tail_l 0.75
    pair_w 30 pair_l 3
    pdiode_w 25 pdiode_l 0.75 pdiode_n 4 rd_n 4
    source_w 125 source_l 0.75 source_par 5
    cdiode_w 7 cdiode_l 8
    casc_w 20 casc_l 1
    mirror_w 20 mirror_l 0.75 mirror_n 8 mirror_r 3
    out_w 55 out_l 1 out_count 1
    load_w 150 load_l 0.75 load_count 4 load_n 6 ldiode_w 37.5
    rz_l 70 cc_w 48 cc_l 48
}
