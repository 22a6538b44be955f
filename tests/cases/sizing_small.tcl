# betaref at the smallest counts, kept fixed as the input of the reference netlist test
# (this file and betaref_small_reference.spice move together)
set sizing {
    block betaref
    beta 2

    nunit {model nfet_g5v0d10v5 w 10 l 10}
    punit {model pfet_g5v0d10v5 w 4 l 20}
    pcascode {model pfet_g5v0d10v5 w 4 l 4}
    segment {model res_xhigh_po_0p69 w 0.69 l 35}

    M3 {units 1}
    M4 {units 2}
    Mbn {units 1}
    Mbp {model pfet_g5v0d10v5 w 1 l 20}

    M1 {units 1 degeneration 2}
    M2 {units 1 degeneration 1}
    Mp {units 2 degeneration 1}
    M5 {units 1 degeneration 2}
    Mc {units 1 degeneration 1}
    Mcb {units 1 degeneration 1}

    pair {model nfet_g5v0d10v5 w 12 l 5 units 1}
    load {model pfet_g5v0d10v5 w 1 l 20 stack 2}
    tunit {model nfet_g5v0d10v5 w 4 l 10}
    Mtd {units 2}
    Mt {units 1}
    Mtl {units 1}
    cap {model pfet_g5v0d10v5 w 20 l 20 units 1}

    pullup {model pfet_g5v0d10v5 w 0.42 l 20 stack 2}
    Md {model pfet_g5v0d10v5 w 2 l 1}
    Cc {model pfet_g5v0d10v5 w 4 l 4}
    Cu {model pfet_g5v0d10v5 w 2 l 2}
    Msc {model nfet_g5v0d10v5 w 10 l 2}
    Mkc {model nfet_g5v0d10v5 w 0.42 l 20}
    Mkg {model nfet_g5v0d10v5 w 0.42 l 2}
    Msn {model nfet_g5v0d10v5 w 10 l 10}
    Mpass {model nfet_g5v0d10v5 w 2 l 1}
    Mgate {model nfet_g5v0d10v5 w 4 l 1}
    Mrn {units 1}
    Mvd {model nfet_g5v0d10v5 w 2 l 1}
    Mvdn {model nfet_g5v0d10v5 w 10 l 10}

    Rs {segments 3}
    R1 {segments 2}
    R2 {segments 3}
    Rb {segments 2}
    trim {bits 4}
    Mtrim {model nfet_g5v0d10v5 w 4 l 0.5}

    cap_spares 0
    dummy_ring 1
    pmos_end_dummies 1
    resistor_end_dummies 1
}
