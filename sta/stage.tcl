# OpenSTA on one zephrc stage
#
# zephrc writes this script into CASE.CORNER.sta.tcl below the zephrc() settings of the case.
# Run that file from the project's root with `sta -no_init -no_splash -exit FILE`. Each step
# prints a line that starts with "zephrc:", and zephrc reads the report under each one.

proc zephrc_step {text} {
  puts "zephrc: $text"
}

# Read the libraries, netlist and parasitics
foreach library $zephrc(libraries) {
  zephrc_step "read liberty $library"
  read_liberty $library
}
zephrc_step "read verilog $zephrc(verilog)"
read_verilog $zephrc(verilog)
link_design $zephrc(top)
zephrc_step "read spef $zephrc(spef)"
read_spef $zephrc(spef)

# Drive the input and load the outputs
zephrc_step "constraints"
set_input_transition $zephrc(input_slew) [get_ports $zephrc(input)]
foreach output $zephrc(outputs) {
  set_load $zephrc(load) [get_ports $output]
}

# Report the net's capacitance
zephrc_step "net $zephrc(net)"
report_net -digits 6 $zephrc(net)

# Report the Elmore delay of the parasitics to each receiver, in seconds
set driver [lindex $zephrc(drivers) 0]
foreach receiver $zephrc(receivers) {
  foreach edge {rise fall} {
    set elmore [sta::find_elmore [get_pins $driver] [get_pins $receiver] $edge max]
    zephrc_step "elmore $driver $receiver $edge $elmore"
  }
}

# Report the path to each receiver's output for both input edges
proc zephrc_paths {tag} {
  global zephrc
  foreach receiver $zephrc(receivers) output $zephrc(outputs) {
    foreach edge {rise fall} {
      zephrc_step "path $tag $receiver $edge"
      report_checks -unconstrained -${edge}_from [get_ports $zephrc(input)] -through [get_pins $receiver] \
        -to [get_ports $output] -fields {slew input_pin} -digits 4
    }
  }
}

# Time the stage with OpenSTA's own delay calculators
foreach calculator {dmp_ceff_elmore dmp_ceff_two_pole arnoldi} {
  set_delay_calculator $calculator
  zephrc_paths $calculator
}

# Annotate zephrc's delays and slews, and time the stage again
zephrc_step "read sdf $zephrc(sdf)"
read_sdf $zephrc(sdf)
zephrc_step "read slews $zephrc(slews)"
source $zephrc(slews)
zephrc_paths annotated
zephrc_step "done"
