* ============================================================================
* comparator.sp  decision time of the comparator for 1 mV
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
Vdd   vdd  0  {vdd}
Vss   vss  0  0
Vref  vref 0  {vref}

* ----------------------------------------------------------------------------
* Comparator clock, 96 MHz, evaluate in the low half of the main clock
* ----------------------------------------------------------------------------
Vclk   clk_source 0          PULSE(0 {vdd} 2n 100p 100p 5.1n 10.4n)
Rclk   clk_source clk_driver 50
Xclock clk_driver vss vss vdd vdd comp_clk sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Fine-phase source on each input
* ----------------------------------------------------------------------------
* The sign of the 1 mV input alternates every decision, so each decision
* flips the output latch and every decision time can be read.
Vinp  inp_source 0 PULSE(0.5005 0.4995 9.8n 100p 100p 10.3n 20.8n)
Vinn  inn_source 0 PULSE(0.4995 0.5005 9.8n 100p 100p 10.3n 20.8n)

* switch resistance
Xrp   inp_source inp vss sky130_fd_pr__res_high_po W=0.69 L=5
Xrn   inn_source inn vss sky130_fd_pr__res_high_po W=0.69 L=5

* two 16 fF units per side
Xcp1  inp vss sky130_fd_pr__cap_mim_m3_1 W=2.68 L=2.68 MF=1
Xcp2  inp vss sky130_fd_pr__cap_mim_m3_1 W=2.68 L=2.68 MF=1
Xcn1  inn vss sky130_fd_pr__cap_mim_m3_1 W=2.68 L=2.68 MF=1
Xcn2  inn vss sky130_fd_pr__cap_mim_m3_1 W=2.68 L=2.68 MF=1

* wire load, est.
Cwp   inp vss 15f
Cwn   inn vss 15f

* ----------------------------------------------------------------------------
* Comparator at zero trim, loaded by the logic's input cells
* ----------------------------------------------------------------------------
Xdut  inp inn comp_clk vss vss vss vss vdd vref out out_b vdd vss comparator
Xload_p out   vss vss vdd vdd decision   sky130_fd_sc_hd__buf_1
Xload_n out_b vss vss vdd vdd decision_b sky130_fd_sc_hd__buf_1

.control
set num_threads=1
tran 5p 74.8n

* ----------------------------------------------------------------------------
* Decision times
* ----------------------------------------------------------------------------
* Odd decisions see -1 mV and even ones +1 mV. Decision 0 only sets the latch.
let half = mean(v(vdd)) / 2
let wrong = 0
let worst_positive = 0
let worst_negative = 0
let previous_high = 1
let k = 0
while k lt 7
  let edge = k + 1
  meas tran clock_edge when v(comp_clk)=$&half rise=$&edge
  let sample_time = clock_edge + 5e-9
  meas tran out_end find v(out) at=$&sample_time
  let positive = (k % 2) eq 0
  let high = out_end gt half
  if high ne positive
    let wrong = wrong + 1
  end
  if k gt 0 and high eq positive and previous_high ne high
    if positive
      meas tran out_cross when v(out)=$&half rise=1 td=$&clock_edge
    else
      meas tran out_cross when v(out)=$&half fall=1 td=$&clock_edge
    end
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
  let previous_high = high
  let k = k + 1
end

* results
echo "wrong_decisions = $&wrong"
if wrong eq 0
  let worst = worst_positive
  if worst_negative gt worst
    let worst = worst_negative
  end
  echo "decision_positive_ns = $&worst_positive"
  echo "decision_negative_ns = $&worst_negative"
  echo "decision_ns = $&worst"
else
  echo "a decision had the wrong sign, so no decision time is given"
end
.endc

.end
