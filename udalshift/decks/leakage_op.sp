* udal-shift leakage: @cell@ at @corner@, state CLK=@clk@ D=@d@ stored @q@. The operating point starts
* from the node voltages that decks/leakage.sp left in this state; the power drawn from the supply
* and both inputs is -V*I summed.
.include @models@
.include @netlist@
.temp @temp@
.option method=gear klu

vdd VDD 0 @vdd@
vss VSS 0 0
vclk @clock@ 0 dc {@clk@*@vdd@}
vd @data@ 0 dc {@d@*@vdd@}
xdut @ports@ @cell@

@nodeset@

.control
set num_threads=1
op
let out = v(@out@)
let i_vdd = i(vdd)
let i_clk = i(vclk)
let i_d = i(vd)
print out i_vdd i_clk i_d
quit
.endc
.end
