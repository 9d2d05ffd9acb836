* ============================================================================
* capacitance.inc  node capacitance from a 1 A ac probe at 10 MHz
* ============================================================================

.ac lin 1 10meg 10meg

.control
set num_threads=1
run
let c_fine_ff = 1e15 / (2 * pi * real(frequency) * mag(v(x_p)))
let phase_deg = 180 / pi * ph(v(x_p))
echo "c_fine_ff = $&c_fine_ff"
echo "probe_phase_deg = $&phase_deg"
.endc
