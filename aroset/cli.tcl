# The aroset command line

namespace eval aroset::cli {
    variable usage {usage: aroset COMMAND [BLOCK] [OPTIONS]

commands:
  tables [--plan FILE] [--out DIR] [--jobs N]
      ngspice sweeps of the plan's devices from the kit's combined library: gm/ID, Vgs(T) and
      resistor tables under DIR (default build/tables) with a manifest
  mismatch [--plan FILE] [--out DIR] [--jobs N]
      Pelgrom coefficients fitted from fixed-seed pairs in the kit's tt_mm section (DIR/mismatch.tsv)
  solve --paper
      the zero-drift ratio R1/Rs of the beta-multiplier reference paper from its own inputs
  solve BLOCK [--tables DIR] [--sizing FILE] [--design FILE] [--jobs N] [--out DIR]
      R1/Rs for the kit from the tables and a simulated M3/M4 pair, with the drift at every corner
  search BLOCK [--jobs N] [--out FILE]
      the drift search on the tables: M3's unit, Rs, R1 and the copy ratios with the trim
      (default designs/BLOCK/search.tsv)
  tune BLOCK [--search FILE] [--jobs N] [--out FILE]
      drift of the whole schematic at every corner and both resistor cases for the best searched
      candidates, R1 once moved, R2 for VREF (default designs/BLOCK/tune.tsv)
  size BLOCK [--search FILE] [--tune FILE] [--out DIR]
      the sizing file, its report and the trim rule from the committed search and tune results;
      refuses to run unless the paper recompute holds
  schematic BLOCK --sizing FILE --out DIR [--design FILE] [--template FILE]
      write DIR/BLOCK.sch and DIR/BLOCK.sym for xschem: the drawn template (default
      designs/BLOCK/BLOCK.sch) with its sizes filled in from the sizing file, and the symbol
  netlist BLOCK --schematic FILE --out DIR|FILE.spice [--design FILE]
      write DIR/BLOCK.spice (or FILE.spice), the subcircuit that xschem netlists from the schematic
  pins BLOCK [--lef FILE] [--netlist FILE]
      every port of the block's subcircuit in the netlist is a PIN of its LEF abstract, and the LEF
      holds no other pin (defaults build/lef/BLOCK.lef and build/netlist/BLOCK.spice)
  compare A.spice B.spice [--block NAME]
      compare the subcircuit of two netlists device by device and net by net, and fail on any
      difference; without --block each file must hold exactly one subcircuit
  datasheet BLOCK [--form short|long|crossings|model|model-check] [--engine cace|fallback] [--rows NAME,...] [--jobs N]
          [--netlist FILE] [--out FILE]
      every row of signoff/BLOCK.toml with its limit, worst value, corner, margin and engine, on the
      extracted netlist of the last sign-off run (default doc/datasheets/BLOCK.md); CACE runs the
      decks first and plain ngspice runs whatever it did not give whole; crossings writes the op and
      startup figures at every crossing of process, resistor corner, temperature and supply; model
      writes the model data (default doc/datasheets/BLOCK/model.tsv), and model-check the model against the
      netlist between the data's points
  model BLOCK [--data FILE] [--rule FILE] [--out FILE]
      the coefficients of models/BLOCK.va at each process and resistor corner, fitted to the model
      data (default models/BLOCK_coefficients.va)

The design file defaults to designs/BLOCK/design.tcl and names the kit. The plan defaults to
designs/sweep_plan.tcl, and the job count to the number of cores.}
}

proc aroset::cli::main {arguments} {
    variable usage
    if {[llength $arguments] == 0 || [lindex $arguments 0] in {-h --help help}} {
        puts $usage
        return [expr {[llength $arguments] == 0 ? 2 : 0}]
    }
    set arguments [lassign $arguments command]
    if {[catch {dispatch $command $arguments} message options]} {
        if {[dict get $options -errorcode] eq "AROSET"} {
            puts stderr "aroset $command: $message"
        } else {
            puts stderr "aroset $command: internal error: [dict get $options -errorinfo]"
        }
        return 1
    }
    return 0
}

proc aroset::cli::dispatch {command arguments} {
    variable usage
    switch -- $command {
        schematic {
            set block [block_argument $arguments]
            set options [parse [lrange $arguments 1 end] {--sizing --out --design --template} \
                [list --design designs/$block/design.tcl --template designs/$block/$block.sch]]
            foreach path [aroset::schematic::run $block [dict get $options --sizing] \
                    [dict get $options --design] [dict get $options --out] [dict get $options --template]] {
                puts "wrote $path"
            }
        }
        netlist {
            set block [block_argument $arguments]
            set options [parse [lrange $arguments 1 end] {--schematic --out --design} \
                [list --design designs/$block/design.tcl]]
            puts "wrote [aroset::netlist::run $block [dict get $options --schematic] \
                [dict get $options --design] [dict get $options --out]]"
        }
        pins {
            set block [block_argument $arguments]
            set options [parse [lrange $arguments 1 end] {--lef --netlist} \
                [list --lef build/lef/$block.lef --netlist build/netlist/$block.spice]]
            set pins [aroset::lef::check_ports $block [dict get $options --lef] [dict get $options --netlist]]
            puts "[dict get $options --lef]: [llength $pins] pins, the ports of $block in [dict get $options --netlist]"
        }
        compare {
            set files [lrange $arguments 0 1]
            if {[llength $files] != 2 || [llength [lsearch -all -glob $files -*]]} {
                aroset::fail "two netlists are needed: aroset compare A.spice B.spice \[--block NAME\]"
            }
            set options [parse [lrange $arguments 2 end] {--block} {--block ""}]
            puts [aroset::netlist::compare {*}$files [dict get $options --block]]
        }
        tables {
            set options [parse $arguments {--plan --out --jobs} \
                [list --plan designs/sweep_plan.tcl --out build/tables --jobs [aroset::jobs::cores]]]
            aroset::tables::main $options
        }
        mismatch {
            set options [parse $arguments {--plan --out --jobs} \
                [list --plan designs/sweep_plan.tcl --out build/tables --jobs [aroset::jobs::cores]]]
            aroset::mismatch::main $options
        }
        solve {
            if {$arguments eq "--paper"} {
                aroset::solve::paper_main
                return
            }
            set block [block_argument $arguments]
            set options [parse [lrange $arguments 1 end] {--tables --sizing --design --jobs --out} \
                [list --tables build/tables --sizing designs/$block/sizing.tcl \
                    --design designs/$block/design.tcl --jobs [aroset::jobs::cores] --out build/solve]]
            aroset::solve::main $block $options
        }
        search {
            set block [block_argument $arguments]
            set options [parse [lrange $arguments 1 end] {--tables --sizing --design --limits --jobs --out --runs} \
                [list --tables build/tables --sizing designs/$block/sizing.tcl --design designs/$block/design.tcl \
                    --limits signoff/$block.limits.toml --jobs [aroset::jobs::cores] --out designs/$block/search.tsv --runs build/size.runs]]
            set design [aroset::dictfile::load [dict get $options --design] design]
            set rows [aroset::search::run $block $options $design [aroset::dictfile::need $design kit]]
            aroset::write_files [dict create [dict get $options --out] [aroset::search::text $rows "aroset search $block"]]
            puts "wrote [dict get $options --out]"
        }
        tune {
            set block [block_argument $arguments]
            set options [parse [lrange $arguments 1 end] {--sizing --design --limits --search --jobs --out --runs} \
                [list --sizing designs/$block/sizing.tcl --design designs/$block/design.tcl --limits signoff/$block.limits.toml \
                    --search designs/$block/search.tsv --jobs [aroset::jobs::cores] --out designs/$block/tune.tsv --runs build/tune]]
            aroset::tune::main $block $options
        }
        size {
            set block [block_argument $arguments]
            set options [parse [lrange $arguments 1 end] {--tables --plan --solve --sizing --design --limits --jobs --out --runs --search --tune --stage} \
                [list --tables build/tables --plan designs/sweep_plan.tcl --solve build/solve \
                    --sizing designs/$block/sizing.tcl --design designs/$block/design.tcl \
                    --limits signoff/$block.limits.toml --jobs [aroset::jobs::cores] --out designs/$block --runs build/size.runs \
                    --search designs/$block/search.tsv --tune designs/$block/tune.tsv --stage all]]
            if {[dict get $options --stage] ni {all core}} {
                aroset::fail "--stage is all or core, not \"[dict get $options --stage]\""
            }
            aroset::size::main $block $options
        }
        datasheet {
            set block [block_argument $arguments]
            set names {--config --design --form --engine --cace --python --rows --jobs --netlist --signoff --work --out --images --plots}
            set defaults [list --config signoff/$block.toml --design designs/$block/design.tcl --form short --engine cace \
                --cace build/cace/bin/cace --python build/cace/bin/python --rows all --jobs [aroset::jobs::cores] \
                --netlist "" --signoff build/signoff/$block --work build/datasheet/$block \
                --out doc/datasheets/$block.md --images doc/datasheets/$block --plots no]
            switch -- [dict get [parse [lrange $arguments 1 end] $names $defaults] --form] {
                model {
                    dict set defaults --out doc/datasheets/$block/model.tsv
                    aroset::model::characterise $block [parse [lrange $arguments 1 end] $names $defaults]
                    return
                }
                model-check {
                    dict set defaults --out build/datasheet/$block/model_check.txt
                    aroset::model::holdout $block [parse [lrange $arguments 1 end] $names $defaults]
                    return
                }
            }
            aroset::datasheet::main $block [parse [lrange $arguments 1 end] $names $defaults]
        }
        model {
            set block [block_argument $arguments]
            set options [parse [lrange $arguments 1 end] {--data --rule --out} \
                [list --data doc/datasheets/$block/model.tsv --rule designs/$block/trim_rule.ctl \
                    --out models/${block}_coefficients.va]]
            aroset::model::main $block $options
        }
        default {
            aroset::fail "unknown command \"$command\"\n$usage"
        }
    }
}

proc aroset::cli::block_argument {arguments} {
    set block [lindex $arguments 0]
    if {$block eq "" || [string match -* $block]} {
        aroset::fail "no block named (known: [join [aroset::schematic::blocks] {, }])"
    }
    if {$block ni [aroset::schematic::blocks]} {
        aroset::fail "unknown block \"$block\" (known: [join [aroset::schematic::blocks] {, }])"
    }
    return $block
}

# Options as a dict; every one in NAMES is needed unless DEFAULTS holds it
proc aroset::cli::parse {arguments names defaults} {
    set options $defaults
    while {[llength $arguments]} {
        set arguments [lassign $arguments name]
        if {$name ni $names} {
            aroset::fail "unknown option \"$name\" (options: [join $names {, }])"
        }
        if {[llength $arguments] == 0} {
            aroset::fail "option $name needs a value"
        }
        set arguments [lassign $arguments value]
        dict set options $name $value
    }
    foreach name $names {
        if {![dict exists $options $name]} {
            aroset::fail "option $name is needed"
        }
    }
    return $options
}
