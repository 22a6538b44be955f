# The first-cut betaref sizing, kept fixed as the input of the reference netlist test
# (the committed sizing may move on; this file and the reference netlist move together)
set sizing {
    block betaref
    beta 24

    nunit {model nfet_g5v0d10v5 w 10 l 5}
    segment {model res_xhigh_po_0p69 w 0.69 l 35}

    M3  {units 1}
    M4  {units 24}
    Mbn {units 2}

    M1  {model pfet_g5v0d10v5 w 4 l 20}
    M2  {model pfet_g5v0d10v5 w 4 l 20}
    M1c {model pfet_g5v0d10v5 w 4 l 4}
    M2c {model pfet_g5v0d10v5 w 4 l 4}
    Mbp {model pfet_g5v0d10v5 w 4 l 20}

    Rs {segments 5}
    Rb {segments 6}
    resistor_order {Rb Rs Rb Rs Rb Rs Rb Rs Rb Rs Rb}

    cap_spares 0
    dummy_ring 1
    pmos_end_dummies 1
    resistor_end_dummies 1
}
