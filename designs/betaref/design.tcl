# betaref design choices: targets and fixed decisions that the sizing reads
set design {
    block betaref
    kit sky130A
    supply {nominal 3.3 min 2.7 max 3.6}
    temperature {min -40 max 125 design 27}

    beta 24
    alpha1 {1 1}
    alpha2 {1 1}
    vref_target 0.6

    core_device nfet_g5v0d10v5
    mirror_device pfet_g5v0d10v5
    resistor_device res_xhigh_po_0p69
    segment_ohms 110e3

    rs_segments_min 5
    r1_segments_max 50

    vref_sigma_max 0.01
    offset_sigma_max 1.5e-3
    margin 1.3
    pair_share_min 0.85
    phase_margin_aim 59.5
    headroom_v 0.1
    startup_us_max 100
    release_error_max 0.25

    drift_search {units {{w 5 l 5} {w 7 l 5} {w 10 l 5} {w 14 l 5} {w 20 l 5} {w 10 l 10}} rs {5 14} alpha_units 3 trim_bits 4 step_max 0.01 tune 3}

    cascode_headroom_mv 100
    headroom_corner {process ss temp -40 vdd 2.7}

    choices {nunit {model nfet_g5v0d10v5 w 10 l 10} punit {model pfet_g5v0d10v5 w 4 l 20} pcascode {model pfet_g5v0d10v5 w 4 l 4} segment {model res_xhigh_po_0p69 w 0.69 l 35} pair_candidates {{model nfet_g5v0d10v5 w 12 l 5} {model nfet_g5v0d10v5 w 16 l 5} {model nfet_g5v0d10v5 w 20 l 5} {model nfet_g5v0d10v5 w 16 l 4} {model nfet_g5v0d10v5 w 20 l 4} {model nfet_03v3_nvt w 66.5 l 0.9}} load {model pfet_g5v0d10v5 w 1 l 20 stack 10} tunit {model nfet_g5v0d10v5 w 4 l 10} cap {model pfet_g5v0d10v5 w 20 l 20} cap_spares 1 Mbn 2 Mbp {model pfet_g5v0d10v5 w 1 l 20} Rb 14 Mtd 4 Mt 1 Mtl 1 pullup {model pfet_g5v0d10v5 w 0.42 l 20 stack 30} Md {model pfet_g5v0d10v5 w 2 l 1} Cc {model pfet_g5v0d10v5 w 4 l 4} Cu {model pfet_g5v0d10v5 w 2 l 2} Msc {model nfet_g5v0d10v5 w 10 l 2} Mkc {model nfet_g5v0d10v5 w 0.42 l 20} Mkg {model nfet_g5v0d10v5 w 0.42 l 8} Msn {model nfet_g5v0d10v5 w 4 l 1} Mpass {model nfet_g5v0d10v5 w 2 l 1} Mgate {model nfet_g5v0d10v5 w 4 l 1} Mrn 2 Mvd {model nfet_g5v0d10v5 w 2 l 1} Mvdn {model nfet_g5v0d10v5 w 10 l 10} Mtrim {model nfet_g5v0d10v5 w 4 l 0.5}}
}
