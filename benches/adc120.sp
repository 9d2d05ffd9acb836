* ============================================================================
* adc120.sp  16 held inputs converted at 120 MHz
* ============================================================================

.param tclk = {1/120e6}
.param conversions = 17
.include benches/adc_core.inc

.end
