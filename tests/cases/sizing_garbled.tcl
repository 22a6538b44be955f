# betaref sizing with one broken line (M4 lacks its closing brace), for the reader's error test
# The error must name this file and line 13.
set sizing {
    block betaref
    beta 24

    nunit {model nfet_g5v0d10v5 w 10 l 10}
    punit {model pfet_g5v0d10v5 w 4 l 20}
    pcascode {model pfet_g5v0d10v5 w 4 l 4}
    segment {model res_xhigh_po_0p69 w 0.69 l 35}

    M3 {units 1}
    M4 {units 24
    Mbn {units 2}
    Mbp {model pfet_g5v0d10v5 w 1 l 20}

    M1 {units 1 degeneration 5}
    M2 {units 1 degeneration 5}
    Mp {units 1 degeneration 5}
    M5 {units 1 degeneration 5}
    Mc {units 1 degeneration 5}
    Mcb {units 1 degeneration 5}

    pair {model nfet_g5v0d10v5 w 12 l 5 units 2}
    load {model pfet_g5v0d10v5 w 1 l 20 stack 10}
    tunit {model nfet_g5v0d10v5 w 4 l 10}
    Mtd {units 4}
    Mt {units 1}
    Mtl {units 1}
    cap {model pfet_g5v0d10v5 w 20 l 20 units 11}

    pullup {model pfet_g5v0d10v5 w 0.42 l 20 stack 40}
    Md {model pfet_g5v0d10v5 w 2 l 1}
    Cc {model pfet_g5v0d10v5 w 4 l 4}
    Msc {model nfet_g5v0d10v5 w 10 l 2}
    Mkc {model nfet_g5v0d10v5 w 0.42 l 20}
    Mkg {model nfet_g5v0d10v5 w 0.42 l 2}
    Msn {model nfet_g5v0d10v5 w 10 l 10}
    Mpass {model nfet_g5v0d10v5 w 2 l 1}
    Mrn {units 4}
    Mvd {model nfet_g5v0d10v5 w 2 l 1}
    Mvdn {model nfet_g5v0d10v5 w 10 l 10}

    Rs {segments 8}
    R1 {segments 31}
    R2 {segments 15}
    Rb {segments 14}

    cap_spares 0
    dummy_ring 1
    pmos_end_dummies 1
    resistor_end_dummies 1
}
