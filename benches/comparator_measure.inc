* ============================================================================
* comparator_measure.inc  decision times from the output latch
* ============================================================================

.control
* ----------------------------------------------------------------------------
* Decision times
* ----------------------------------------------------------------------------
* Odd decisions see -1 mV and even ones +1 mV. Decision 0 only sets the latch.
let half = mean(v(vdd)) / 2
let wrong = 0
let timed = 0
let worst_positive = 0
let worst_negative = 0
let previous_high = 1
let k = 0
while k lt 7
  let edge = k + 1
  let clock_edge = -1
  meas tran clock_edge when v(comp_clk)=$&half rise=$&edge

  * A decision that can't be read keeps high at -1 and counts as wrong.
  let high = -1
  if clock_edge gt 0
    let sample_time = clock_edge + 5e-9
    meas tran out_end find v(out) at=$&sample_time
    let high = out_end gt half
  end
  let positive = (k % 2) eq 0
  if high ne positive
    let wrong = wrong + 1
  end
  if k gt 0 and high eq positive and previous_high ne high
    let out_cross = -1
    if positive
      meas tran out_cross when v(out)=$&half rise=1 td=$&clock_edge
    else
      meas tran out_cross when v(out)=$&half fall=1 td=$&clock_edge
    end

    * An output that moved before its clock edge has no decision time.
    if out_cross gt clock_edge and out_cross lt sample_time
      let timed = timed + 1
      let delay = (out_cross - clock_edge) * 1e9
      if positive
        if delay gt worst_positive
          let worst_positive = delay
        end
      else
        if delay gt worst_negative
          let worst_negative = delay
        end
      end
    end
  end
  let previous_high = high
  let k = k + 1
end

* results
echo "wrong_decisions = $&wrong"
if wrong eq 0 and timed lt 6
  echo "error: $&timed of 6 decision times read"
end
if wrong eq 0 and timed eq 6
  let worst = worst_positive
  if worst_negative gt worst
    let worst = worst_negative
  end
  echo "decision_positive_ns = $&worst_positive"
  echo "decision_negative_ns = $&worst_negative"
  echo "decision_ns = $&worst"
end
if wrong gt 0
  echo "a decision had the wrong sign, so no decision time is given"
end
.endc
