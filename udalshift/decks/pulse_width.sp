* udal-shift pulse_width trial: @cell@ at @corner@, a @pulse@ clock pulse @width@ s wide (50% to 50%)
* storing D = @d_new@. Inputs start low; D goes to @d_old@ (50 ps), a clock edge at 100 ps stores it,
* D goes to @d_new@ (250 ps); the clock rests at @clk_rest@ and makes the pulse with ramps of full
* swing slew/0.8 (cut to a triangle when the pulse is narrower than a ramp). The trial is judged
* from node voltages at fixed times, as a constraint trial is.
.include @models@
.include @netlist@
.temp @temp@
.option method=gear klu

.param vdd=@vdd@

vdd VDD 0 {vdd}
vss VSS 0 0
vclk @clock@ 0 pwl(0 0 100p 0 110p {vdd} 200p {vdd} 210p {@clk_rest@*vdd}
+ @t1@ {@clk_rest@*vdd} @t2@ {@peak@*vdd} @t3@ {@peak@*vdd} @t4@ {@clk_rest@*vdd})
vd @data@ 0 pwl(0 0 50p 0 60p {@d_old@*vdd} 250p {@d_old@*vdd} 260p {@d_new@*vdd})
cl @out@ 0 @cload@
xdut @ports@ @cell@

.control
set num_threads=1
tran 1p @tstop@ 0 @tmax@
meas tran before find v(@out@) at=@t_before@
meas tran judged find v(@out@) at=@t_judge@
meas tran vmax max v(@out@) from=@t_judge@ to=@t_end@
meas tran vmin min v(@out@) from=@t_judge@ to=@t_end@
meas tran final find v(@out@) at=@t_end@
meas tran clock_to_out trig v(@clock@) val=@vmid@ td=@t_edge@ rise=1 targ v(@out@) val=@vmid@ td=@t_before@ @out_edge@=1
quit
.endc
.end
