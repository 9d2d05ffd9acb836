* ============================================================================
* comparator_measure.inc  wrong decisions and decision times
* ============================================================================

.control
* ----------------------------------------------------------------------------
* Expected inputs
* ----------------------------------------------------------------------------
* The same sequence as comparator_cases.inc. Every input is read back 0.2 ns
* before its clock edge, and a deck whose inputs differ from this list by
* more than 10 % gives no figures.
* Negative values are in parentheses because compose would join "1 -1"
* into one expression.
compose expected_mv values 1 (-1) 1 (-1) 1 (-1) 1 (-500) 1 500 (-1) (-500) (-1) 500 1 1 1 (-1) (-1) (-1) (-1)
let decisions = length(expected_mv)
let half = mean(v(vdd)) / 2

* ----------------------------------------------------------------------------
* Decisions
* ----------------------------------------------------------------------------
let wrong = 0
let bad_inputs = 0
let to_time = 0
let timed = 0
let worst_positive = 0
let worst_negative = 0
let previous_high = -1
let k = 0
while k lt decisions
  let edge = k + 1
  let expected = expected_mv[$&k]
  let positive = expected gt 0

  * A failed measure keeps its old value, so each read is preset first.
  let clock_edge = -1
  meas tran clock_edge when v(comp_clk)=$&half rise=$&edge

  let high = -1
  if clock_edge gt 0
    let input_time = clock_edge - 0.2e-9
    let inp_level = 1e3
    let inn_level = -1e3
    meas tran inp_level find v(inp) at=$&input_time
    meas tran inn_level find v(inn) at=$&input_time
    let input_mv = (inp_level - inn_level) * 1e3
    if abs(input_mv - expected) gt 0.1 * abs(expected)
      let bad_inputs = bad_inputs + 1
    end

    let sample_time = clock_edge + 5e-9
    let out_end = -10
    meas tran out_end find v(out) at=$&sample_time
    if out_end gt -1
      let high = out_end gt half
    end
  end
  if high ne positive
    let wrong = wrong + 1
  end

  * Times come from small inputs whose sign differs from the last input's,
  * where the output latch must flip.
  let flips = 0
  if k gt 0
    let last = k - 1
    let flips = (abs(expected) lt 10) and (positive ne (expected_mv[$&last] gt 0))
  end
  if flips
    let to_time = to_time + 1
  end
  if flips and high eq positive and previous_high ne high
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

* ----------------------------------------------------------------------------
* Results
* ----------------------------------------------------------------------------
if bad_inputs gt 0
  echo "error: $&bad_inputs inputs differ from the expected sequence, so no figure is given"
else
  echo "wrong_decisions = $&wrong"
  if wrong eq 0 and timed lt to_time
    echo "error: $&timed of $&to_time decision times read"
  end
  if wrong eq 0 and timed eq to_time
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
end
.endc
