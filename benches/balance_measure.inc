* ============================================================================
* balance_measure.inc  bound-step capacitance of bus X and bus Y
* ============================================================================

* The deck puts a 1 A ac probe on each of unit, coarse_x, bound_x and
* bound_y. Capacitance is taken from the imaginary part of the admittance,
* so the resistors that hold each node at vcm drop out. The probe runs at
* 1 MHz, because at 10 MHz the resistance of S hides 1.6 fF of bus Y from
* the coarse node at ss_cold.

.control
set num_threads=1
ac lin 1 1meg 1meg

* ----------------------------------------------------------------------------
* Totals in fF
* ----------------------------------------------------------------------------
* A node that is missing leaves its total at -1.
let unit_ff = -1
let total_coarse_ff = -1
let total_x_ff = -1
let total_y_ff = -1
let omega = 2 * pi * real(frequency)
let unit_ff = 1e15 * imag(1 / v(unit)) / omega
let total_coarse_ff = 1e15 * imag(1 / v(coarse_x)) / omega
let total_x_ff = 1e15 * imag(1 / v(bound_x)) / omega
let total_y_ff = 1e15 * imag(1 / v(bound_y)) / omega

* ----------------------------------------------------------------------------
* Fixed parts, less 16 units a bus
* ----------------------------------------------------------------------------
let c_x_ff = total_x_ff - 16 * unit_ff
let c_y_ff = total_y_ff - 16 * unit_ff
let c_coarse_ff = total_coarse_ff - 32 * unit_ff
let bound_imbalance_ff = abs(c_y_ff - c_coarse_ff / 2)

* A probe on a node that is not the bus sees less than the bus's units.
if unit_ff le 0 or total_coarse_ff le 0 or total_x_ff le 0 or total_y_ff le 0
  echo "error: a probed node is missing"
else
  if c_x_ff le 0 or c_y_ff le 0 or c_coarse_ff le 0
    echo "error: a bus holds less than its units"
  else
    echo "unit_ff = $&unit_ff"
    echo "c_x_ff = $&c_x_ff"
    echo "c_y_ff = $&c_y_ff"
    echo "c_coarse_ff = $&c_coarse_ff"
    echo "bound_imbalance_ff = $&bound_imbalance_ff"
  end
end
.endc
