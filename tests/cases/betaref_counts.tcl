# Netlisted instances and ports of betaref that a sizing file implies, instances named without the X and the [k]

proc betaref_counts {sizing} {
    set table {
        M3 {M3 units}  M4 {M4 units}  RS {Rs segments}  MBN {Mbn units}  RB {Rb segments}  MBP 1
        RM1 {M1 degeneration}  M1 {M1 units}  M1C {M1 units}
        RM2 {M2 degeneration}  M2 {M2 units}  M2C {M2 units}
        MA {pair units}  MB {pair units}  MLA {load stack}  MLB {load stack}
        MTD {Mtd units}  MT {Mt units}  MTL {Mtl units}
        RMCB {Mcb degeneration}  MCB {Mcb units}
        RM5 {M5 degeneration}  M5 {M5 units}  M5C {M5 units}
        R1 {R1 segments}  MCAP {cap units}
        RMP {Mp degeneration}  MP {Mp units}  MPC {Mp units}
        RMC {Mc degeneration}  MC {Mc units}  MCC {Mc units}
        R2 {R2 segments}
        MPA {pullup stack}  MPB {pullup stack}
        MDA 1  MDB 1  CCA 1  CCB 1
        MSC 1  MK2 1  MK3 1  MSN 1  MPASS 1  MGATE 1  MRN {Mrn units}  MVD 1  MVDN 1
    }
    set counts {}
    foreach {name source} $table {
        if {[llength $source] == 1} {
            dict set counts $name $source
        } else {
            dict set counts $name [aroset::dictfile::count $sizing {*}$source]
        }
    }

    # trim sections: two segments in series at the top bit, one below it, then twice as many in parallel each bit down
    set bits [aroset::dictfile::count $sizing trim bits]
    for {set bit 0} {$bit < $bits} {incr bit} {
        dict set counts RT$bit [expr {$bit == $bits - 1 ? 2 : 1 << ($bits - 2 - $bit)}]
        dict set counts MSW$bit 1
    }
    return $counts
}

# Supplies, VREF, then TRIM[N-1] down to TRIM[0]
proc betaref_ports {sizing} {
    set ports {VDD VSS VREF}
    for {set bit [expr {[aroset::dictfile::count $sizing trim bits] - 1}]} {$bit >= 0} {incr bit -1} {
        lappend ports TRIM\[$bit\]
    }
    return $ports
}

proc betaref_device_count {sizing} {
    return [tcl::mathop::+ {*}[dict values [betaref_counts $sizing]]]
}
