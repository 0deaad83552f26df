* ------------------------------------------------------------------------------
* temperature_hints.inc    hints at the run's temperature
* ------------------------------------------------------------------------------
* Control lines, included at the head of the control section of the benches
* that include the hints. ngspice has no temperature in a parameter, so the
* run's temperature is set into the hints and the circuit is reset.
if $temp <> 27
  alterparam hint_temp = $temp
  reset
end
