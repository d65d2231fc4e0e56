* Clock-to-QN of DFFHQNx2_ASAP7_75t_L at one point: CLK slew 20 ps (10% to 90%), load 5.76 fF,
* 0.7 V, 25 C. A first clock pulse stores D = 0 (QN high); D rises, and the clock edge at 500 ps
* makes QN fall; D falls, and the clock edge at 1100 ps makes QN rise. The test fills in @models@
* and @netlist@; ngspice loads the OSDI BSIM-CMG from .spiceinit.
.include @models@
.include @netlist@
.temp 25
.option reltol=1e-4 method=gear

vdd vdd 0 0.7
vss vss 0 0
* measured clock edges are full-swing ramps of 25 ps: 20 ps from 10% to 90%
vclk clk 0 pwl(0 0 100p 0 110p 0.7 200p 0.7 210p 0
+ 500p 0 525p 0.7 800p 0.7 810p 0 1100p 0 1125p 0.7)
vd d 0 pwl(0 0 300p 0 325p 0.7 900p 0.7 925p 0)
cl qn 0 5.76f
* the kit's port order: VSS VDD CLK D QN
xdut vss vdd clk d qn DFFHQNx2_ASAP7_75t_L

.tran 1p 1400p 0 1p
.meas tran qn_before_fall find v(qn) at=495p
.meas tran qn_before_rise find v(qn) at=1095p
.meas tran clk_to_qn_fall trig v(clk) val=0.35 td=450p rise=1 targ v(qn) val=0.35 td=450p fall=1
.meas tran clk_to_qn_rise trig v(clk) val=0.35 td=1050p rise=1 targ v(qn) val=0.35 td=1050p rise=1
.end
