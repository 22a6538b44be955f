# betaref design choices: targets and fixed decisions that the sizing reads
set design {
    block betaref
    kit sky130A
    supply {nominal 3.3 min 2.7 max 3.6}
    temperature {min -40 max 125 design 27}

    beta 24
    alpha1 {1 3}
    alpha2 {1 1}
    vref_target 0.6

    core_device nfet_g5v0d10v5
    mirror_device pfet_g5v0d10v5
    resistor_device res_xhigh_po_0p69
    segment_ohms 110e3

    rs_segments_min 5
    r1_segments_max 50

    cascode_headroom_mv 100
    headroom_corner {process ss temp -40 vdd 2.7}
}
