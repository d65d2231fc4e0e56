* Six one-fin NMOS on the same nets, each gate behind its own series source (shifts 20, 25, 30,
* 35, 40 and 30 mV, mean 30 mV), against one six-fin NMOS behind a single source of the mean shift.
* The second review of the plan, case 4: a transistor of n fins is n one-fin devices in parallel, so
* its equivalent shift is near the mean of theirs. The test fills in @models@ and @vgs@.
.include @models@
.temp 25

vd d 0 0.7
vg g 0 @vgs@
vs1 g g1 DC 0.020
vs2 g g2 DC 0.025
vs3 g g3 DC 0.030
vs4 g g4 DC 0.035
vs5 g g5 DC 0.040
vs6 g g6 DC 0.030
N1 d g1 0 0 nmos_lvt L=20n nfin=1
N2 d g2 0 0 nmos_lvt L=20n nfin=1
N3 d g3 0 0 nmos_lvt L=20n nfin=1
N4 d g4 0 0 nmos_lvt L=20n nfin=1
N5 d g5 0 0 nmos_lvt L=20n nfin=1
N6 d g6 0 0 nmos_lvt L=20n nfin=1

* the same, as one device of six fins with the mean shift, on its own drain source
vd6 d6 0 0.7
vm g gm DC 0.030
N7 d6 gm 0 0 nmos_lvt L=20n nfin=6

.control
op
let id_fins = -i(vd)
let id_six = -i(vd6)
print id_fins id_six
quit
.endc
.end
