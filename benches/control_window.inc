* ============================================================================
* control_window.inc  clock-to-output window of sar8_control
* ============================================================================

* Delay from the rising edge at the clk pin of sar8_control to every control
* output, in ns. The flow holds the maximum at its slow corner and the minimum
* at its fast one; the decks take them as the register's delay and skew.
.param control_delay_min_ns = 0.45
.param control_delay_max_ns = 2.00
