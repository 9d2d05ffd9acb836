* ============================================================================
* sampler_measure.inc  settling time constants of the input staircase
* ============================================================================

.control
* ----------------------------------------------------------------------------
* 1/e time of each 10 mV step
* ----------------------------------------------------------------------------
compose levels values 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1 1.05 1.1 1.15 1.19
let count  = length(levels)
let tau    = vector(count)
let tauref = vector(count)
let failed = 0
let k      = 0
while k < count
  let tstep  = 40e-9*k + 20e-9
  let tbase  = tstep - 0.1e-9
  let tfinal = tstep + 19.9e-9
  let tedge  = tstep + 0.05e-9
  meas tran vbase  find v(plate7) at=$&tbase
  meas tran vfinal find v(plate7) at=$&tfinal
  let threshold = vbase + 0.632121*(vfinal - vbase)
  let tcross = -1
  meas tran tcross when v(plate7)=$&threshold rise=1 from=$&tstep
  if tcross < tstep
    let failed = failed + 1
  end
  let tau[k] = tcross - tedge
  meas tran vbase  find v(check) at=$&tbase
  meas tran vfinal find v(check) at=$&tfinal
  let threshold = vbase + 0.632121*(vfinal - vbase)
  let tcross = -1
  meas tran tcross when v(check)=$&threshold rise=1 from=$&tstep
  if tcross < tstep
    let failed = failed + 1
  end
  let tauref[k] = tcross - tedge
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Figures, only when every step and the known answer hold
* ----------------------------------------------------------------------------
let tau_ns    = tau*1e9
let tauref_ns = tauref*1e9
let refworst  = maximum(abs(tauref_ns - 1))
let k = 0
while k < count
  let level = levels[k]
  let value = tau_ns[k]
  let check = tauref_ns[k]
  echo "level $&level V  tau $&value ns  check $&check ns"
  let k = k + 1
end
if failed > 0
  echo "error: $&failed crossings not found"
else
  if refworst > 0.03
    echo "error: the 1 ns check network reads $&refworst ns off"
  else
    let tau_max_ns    = maximum(tau_ns)
    let tau_spread_ns = maximum(tau_ns) - minimum(tau_ns)
    let weak          = levels[0]
    let k = 0
    while k < count
      if tau_ns[k] >= tau_max_ns
        let weak = levels[k] + 0.005
      end
      let k = k + 1
    end
    echo "tau_max_ns = $&tau_max_ns"
    echo "tau_spread_ns = $&tau_spread_ns"
    echo "tau_weak_vin = $&weak"
  end
end
.endc
