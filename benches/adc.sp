* ============================================================================
* adc.sp  16 held inputs converted at 96 MHz
* ============================================================================

.param tclk = {1/96e6}
.param conversions = 17
.include benches/adc_core.inc

.end
