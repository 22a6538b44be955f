# Sweep plan of aroset tables and aroset mismatch; voltages in V, sizes in um, densities in A/um
set plan {
    kit sky130A
    processes {tt ss ff sf fs}
    sweep_temperatures {-40 27 125}
    vgs_temperatures {-40 125 5}

    nfet_g5v0d10v5 {width 10 lengths {5 10 20} vgs {0 3.3 0.02} vds {0.1 0.5 1.65 3.3}}
    pfet_g5v0d10v5 {width 10 lengths {5 10 20} vgs {0 3.3 0.02} vds {0.1 0.5 1.65 3.3}}
    nfet_03v3_nvt {width 10 lengths {0.9} vgs {-1 3.3 0.02} vds {0.1 0.5 1.65 3.3}}

    densities {1e-10 2e-10 5e-10 1e-9 2e-9 5e-9 1e-8 2e-8 5e-8 1e-7 2e-7 5e-7 1e-6 2e-6 5e-6 1e-5}

    resistor {model res_xhigh_po widths {0.35 0.69 1.41 2.85 5.73} length 35 corners {nom high low} volts 0.1}

    mismatch {seed 1 pairs 250 sizes {nfet_g5v0d10v5 {{10 5} {4 2} {2 1}} pfet_g5v0d10v5 {{4 20} {4 4} {2 1}} nfet_03v3_nvt {{10 0.5} {20 0.7} {40 0.9}}} resistor {model res_xhigh_po sizes {{0.69 35} {0.35 10} {2.85 20}}}}
}
