* betaref trim rule, the pick: from trim_idd_ua (the supply current in uA at 27 C with the measuring code)
* and the constants of designs/betaref/trim_rule.ctl, set trim_code. Code K takes the currents from
* trim_bounds_ua[K-1] up to trim_bounds_ua[K]; code 0 starts at trim_low_ua and the top code ends at
* trim_high_ua. A current outside that range is no part to trim: the step prints an error and quits.
* A garbled rule (a constant missing, too few or too many boundaries, or ones that do not rise) stops it the same way.
.control
* the rule's constants
* ngspice has no test for a vector, but the variable form $?&NAME gives 1 or 0, and only inside quotes.
set trim_have = "$?&trim_bits"
if $trim_have = 0
  echo "Error: trim rule: trim_bits is not set"
  quit
end
set trim_have = "$?&trim_measure"
if $trim_have = 0
  echo "Error: trim rule: trim_measure is not set"
  quit
end
set trim_have = "$?&trim_typical"
if $trim_have = 0
  echo "Error: trim rule: trim_typical is not set"
  quit
end
set trim_have = "$?&trim_low_ua"
if $trim_have = 0
  echo "Error: trim rule: trim_low_ua is not set"
  quit
end
set trim_have = "$?&trim_high_ua"
if $trim_have = 0
  echo "Error: trim rule: trim_high_ua is not set"
  quit
end
set trim_have = "$?&trim_bounds_ua"
if $trim_have = 0
  echo "Error: trim rule: trim_bounds_ua is not set"
  quit
end
set trim_have = "$?&trim_idd_ua"
if $trim_have = 0
  echo "Error: trim rule: no supply current trim_idd_ua to pick from"
  quit
end

* codes and boundaries
if trim_bits lt 1 or trim_bits ne floor(trim_bits)
  echo "Error: trim rule: trim_bits is $&trim_bits, not a whole number of at least 1"
  quit
end
let trim_top = 2^trim_bits - 1
let trim_count = length(trim_bounds_ua)
if trim_count ne trim_top
  echo "Error: trim rule: trim_bounds_ua holds $&trim_count boundaries, and $&trim_bits bits need $&trim_top"
  quit
end
let trim_index = 0
let trim_below = trim_low_ua
while trim_index lt length(trim_bounds_ua)
  let trim_bound = trim_bounds_ua[trim_index]
  if trim_bound le trim_below
    echo "Error: trim rule: boundary $&trim_index of trim_bounds_ua, $&trim_bound uA, does not rise from $&trim_below uA"
    quit
  end
  let trim_below = trim_bound
  let trim_index = trim_index + 1
end
if trim_high_ua le trim_below
  echo "Error: trim rule: trim_high_ua, $&trim_high_ua uA, does not rise from the last boundary, $&trim_below uA"
  quit
end
if trim_measure lt 0 or trim_measure gt trim_top or trim_measure ne floor(trim_measure)
  echo "Error: trim rule: trim_measure is $&trim_measure, not a code from 0 to $&trim_top"
  quit
end
if trim_typical lt 0 or trim_typical gt trim_top or trim_typical ne floor(trim_typical)
  echo "Error: trim rule: trim_typical is $&trim_typical, not a code from 0 to $&trim_top"
  quit
end

* the pick
if trim_idd_ua lt trim_low_ua or trim_idd_ua ge trim_high_ua
  echo "Error: trim rule: the supply current at 27 C is $&trim_idd_ua uA, outside $&trim_low_ua to $&trim_high_ua uA"
  quit
end
let trim_code = 0
let trim_index = 0
while trim_index lt length(trim_bounds_ua)
  let trim_bound = trim_bounds_ua[trim_index]
  if trim_idd_ua ge trim_bound
    let trim_code = trim_index + 1
  end
  let trim_index = trim_index + 1
end
.endc
