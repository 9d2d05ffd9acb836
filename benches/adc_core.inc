* ============================================================================
* adc_core.inc  converter, sources and logic of one adc run
* ============================================================================

.include spice/sar8_analog.spice

.param tstart  = 10n
.param rsource = 500
.param lsb     = {2*vref/256}
.func  vpos(c) = {0.6 + ((c + 0.5)*lsb - vref)/2}
.func  vneg(c) = {0.6 - ((c + 0.5)*lsb - vref)/2}
.func  tchange(k) = {tstart + (12*k - 5.5)*tclk}
.csparam last_valid = {conversions}

* ----------------------------------------------------------------------------
* held inputs through the source impedance, changed in cycle 6
* ----------------------------------------------------------------------------
vsrc_p src_p 0 pwl(
+ 0 {vpos(code0)}
+ {tchange(1)} {vpos(code0)} {tchange(1) + 1n} {vpos(code1)}
+ {tchange(2)} {vpos(code1)} {tchange(2) + 1n} {vpos(code2)}
+ {tchange(3)} {vpos(code2)} {tchange(3) + 1n} {vpos(code3)}
+ {tchange(4)} {vpos(code3)} {tchange(4) + 1n} {vpos(code4)}
+ {tchange(5)} {vpos(code4)} {tchange(5) + 1n} {vpos(code5)}
+ {tchange(6)} {vpos(code5)} {tchange(6) + 1n} {vpos(code6)}
+ {tchange(7)} {vpos(code6)} {tchange(7) + 1n} {vpos(code7)}
+ {tchange(8)} {vpos(code7)} {tchange(8) + 1n} {vpos(code8)}
+ )
rsrc_p src_p inp {rsource}
vsrc_n src_n 0 pwl(
+ 0 {vneg(code0)}
+ {tchange(1)} {vneg(code0)} {tchange(1) + 1n} {vneg(code1)}
+ {tchange(2)} {vneg(code1)} {tchange(2) + 1n} {vneg(code2)}
+ {tchange(3)} {vneg(code2)} {tchange(3) + 1n} {vneg(code3)}
+ {tchange(4)} {vneg(code3)} {tchange(4) + 1n} {vneg(code4)}
+ {tchange(5)} {vneg(code4)} {tchange(5) + 1n} {vneg(code5)}
+ {tchange(6)} {vneg(code5)} {tchange(6) + 1n} {vneg(code6)}
+ {tchange(7)} {vneg(code6)} {tchange(7) + 1n} {vneg(code7)}
+ {tchange(8)} {vneg(code7)} {tchange(8) + 1n} {vneg(code8)}
+ )
rsrc_n src_n inn {rsource}

* ----------------------------------------------------------------------------
* reset, and trim pins at the code of the run
* ----------------------------------------------------------------------------
vrst     rst_n  0  pwl(0 0 3n 0 3.1n {vdd})
vtrim0   trim_in0  0  {vdd*(floor(trim_code/1) - 2*floor(trim_code/2))}
vtrim1   trim_in1  0  {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim2   trim_in2  0  {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtrim3   trim_in3  0  {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
vtrim4   trim_in4  0  {vdd*(floor(trim_code/16) - 2*floor(trim_code/32))}

.include benches/converter.inc

* ----------------------------------------------------------------------------
* saved vectors
* ----------------------------------------------------------------------------
.save v(clk) v(valid) v(samp_l) v(src_p) v(src_n) v(vref_src) v(vdd)
.save v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.save i(vdd) i(vref) v(decision) v(xdut.x_p) v(xdut.x_n) v(xdut.comp_clk)
.save v(xdut.xarray.tp0) v(xdut.xarray.tp1) v(xdut.xarray.tp2) v(xdut.xarray.tp3) v(xdut.xarray.tp4) v(xdut.xarray.tp5) v(xdut.xarray.tp6) v(xdut.xarray.tp7)
.save v(xdut.xarray.tp8) v(xdut.xarray.tp9) v(xdut.xarray.tp10) v(xdut.xarray.tp11) v(xdut.xarray.tp12) v(xdut.xarray.tp13) v(xdut.xarray.tp14) v(xdut.xarray.tp15)
.save v(xdut.xarray.tn0) v(xdut.xarray.tn1) v(xdut.xarray.tn2) v(xdut.xarray.tn3) v(xdut.xarray.tn4) v(xdut.xarray.tn5) v(xdut.xarray.tn6) v(xdut.xarray.tn7)
.save v(xdut.xarray.tn8) v(xdut.xarray.tn9) v(xdut.xarray.tn10) v(xdut.xarray.tn11) v(xdut.xarray.tn12) v(xdut.xarray.tn13) v(xdut.xarray.tn14) v(xdut.xarray.tn15)

* The step is held to 40 ps because the comparator latch regenerates with a
* time constant of about 28 ps at ff_cold. Trapezoidal steps longer than twice
* that constant reverse the growth of its imbalance and can flip a small
* decision, as 100 ps steps did there.
.options klu
.tran 100p {tstart + (12*conversions + 5)*tclk} 0 40p

.control
set num_threads=1
run

* supply charge over the whole conversions after the first
meas tran t_from when v(valid)=0.8 rise=2
meas tran t_to when v(valid)=0.8 rise=$&last_valid
meas tran q_vdd integ i(vdd) from=$&t_from to=$&t_to
meas tran q_vref integ i(vref) from=$&t_from to=$&t_to
meas tran v_vdd avg v(vdd) from=$&t_from to=$&t_to
meas tran v_vref avg v(vref_src) from=$&t_from to=$&t_to
echo "post charge_window $&t_from $&t_to"
echo "post charge_vdd $&q_vdd $&v_vdd"
echo "post charge_vref $&q_vref $&v_vref"

* lowest top-plate voltage of every section
meas tran low_tp0 min v(xdut.xarray.tp0)
echo "post top_low tp0 $&low_tp0"
meas tran low_tp1 min v(xdut.xarray.tp1)
echo "post top_low tp1 $&low_tp1"
meas tran low_tp2 min v(xdut.xarray.tp2)
echo "post top_low tp2 $&low_tp2"
meas tran low_tp3 min v(xdut.xarray.tp3)
echo "post top_low tp3 $&low_tp3"
meas tran low_tp4 min v(xdut.xarray.tp4)
echo "post top_low tp4 $&low_tp4"
meas tran low_tp5 min v(xdut.xarray.tp5)
echo "post top_low tp5 $&low_tp5"
meas tran low_tp6 min v(xdut.xarray.tp6)
echo "post top_low tp6 $&low_tp6"
meas tran low_tp7 min v(xdut.xarray.tp7)
echo "post top_low tp7 $&low_tp7"
meas tran low_tp8 min v(xdut.xarray.tp8)
echo "post top_low tp8 $&low_tp8"
meas tran low_tp9 min v(xdut.xarray.tp9)
echo "post top_low tp9 $&low_tp9"
meas tran low_tp10 min v(xdut.xarray.tp10)
echo "post top_low tp10 $&low_tp10"
meas tran low_tp11 min v(xdut.xarray.tp11)
echo "post top_low tp11 $&low_tp11"
meas tran low_tp12 min v(xdut.xarray.tp12)
echo "post top_low tp12 $&low_tp12"
meas tran low_tp13 min v(xdut.xarray.tp13)
echo "post top_low tp13 $&low_tp13"
meas tran low_tp14 min v(xdut.xarray.tp14)
echo "post top_low tp14 $&low_tp14"
meas tran low_tp15 min v(xdut.xarray.tp15)
echo "post top_low tp15 $&low_tp15"
meas tran low_tn0 min v(xdut.xarray.tn0)
echo "post top_low tn0 $&low_tn0"
meas tran low_tn1 min v(xdut.xarray.tn1)
echo "post top_low tn1 $&low_tn1"
meas tran low_tn2 min v(xdut.xarray.tn2)
echo "post top_low tn2 $&low_tn2"
meas tran low_tn3 min v(xdut.xarray.tn3)
echo "post top_low tn3 $&low_tn3"
meas tran low_tn4 min v(xdut.xarray.tn4)
echo "post top_low tn4 $&low_tn4"
meas tran low_tn5 min v(xdut.xarray.tn5)
echo "post top_low tn5 $&low_tn5"
meas tran low_tn6 min v(xdut.xarray.tn6)
echo "post top_low tn6 $&low_tn6"
meas tran low_tn7 min v(xdut.xarray.tn7)
echo "post top_low tn7 $&low_tn7"
meas tran low_tn8 min v(xdut.xarray.tn8)
echo "post top_low tn8 $&low_tn8"
meas tran low_tn9 min v(xdut.xarray.tn9)
echo "post top_low tn9 $&low_tn9"
meas tran low_tn10 min v(xdut.xarray.tn10)
echo "post top_low tn10 $&low_tn10"
meas tran low_tn11 min v(xdut.xarray.tn11)
echo "post top_low tn11 $&low_tn11"
meas tran low_tn12 min v(xdut.xarray.tn12)
echo "post top_low tn12 $&low_tn12"
meas tran low_tn13 min v(xdut.xarray.tn13)
echo "post top_low tn13 $&low_tn13"
meas tran low_tn14 min v(xdut.xarray.tn14)
echo "post top_low tn14 $&low_tn14"
meas tran low_tn15 min v(xdut.xarray.tn15)
echo "post top_low tn15 $&low_tn15"

* codes, sampling instants and inputs for the post script
linearize v(clk) v(valid) v(samp_l) v(src_p) v(src_n) v(vref_src) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(decision) v(xdut.x_p) v(xdut.x_n) v(xdut.comp_clk)
set wr_singlescale
set wr_vecnames
wrdata adc_wave.txt v(clk) v(valid) v(samp_l) v(src_p) v(src_n) v(vref_src) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(decision) v(xdut.x_p) v(xdut.x_n) v(xdut.comp_clk)
.endc
