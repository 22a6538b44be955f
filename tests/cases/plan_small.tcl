# Small sweep plan for the tables tests: one device, one process, three temperatures near 25 C
set plan {
    kit sky130A
    processes {tt}
    sweep_temperatures {27}
    vgs_temperatures {20 30 5}

    nfet_g5v0d10v5 {width 10 lengths {5} vgs {0 1.2 0.02} vds {1.65}}

    densities {1e-9 2e-9 5e-9 1e-8 2e-8 5e-8 1e-7}

    resistor {model res_xhigh_po widths {0.69} length 35 corners {nom} volts 0.1}
}
